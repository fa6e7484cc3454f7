# ------------------------------------------------------------------------------
# procedure.py    one-point trim of the sensor bias current
# ------------------------------------------------------------------------------

import dataclasses
import math
import numbers
import pathlib
from typing import Protocol

from .codefile import SUM_FRAMES, read_sums
from .codemap import CodeMap, thermal_voltage

DEFAULT_WORD = 27
WORD_MAX = 63
MID_CODE = 512
FLAG_LOW, FLAG_HIGH = -0.5, 63.5

# frames in each SUM, and the SUMs of a reading of which the first is dropped
FRAMES = 64
SUMS = 2

# A test-mode offset beyond 64 LSB, five sigma of the specification's 12 mV
# comparator offset, means that the force pad was not converted.
OFFSET_LIMIT_LSB = 64

# A sensor mean more than 40 LSB (about 22 C) from the map at the soak is no
# VBE that a trim can use. The force pad at mid-scale lies about 200 LSB away.
PLAUSIBLE_LSB = 40


class TrimError(ValueError):
    """A reading that no trim can use."""


class Tester(Protocol):
    def read(self, tm: int, word: int, frames: int, sums: int) -> pathlib.Path:
        ...


@dataclasses.dataclass
class TrimResult:
    offset_lsb: float
    raw_code: float
    computed_word: float
    applied_word: int
    residual_lsb: float
    out_of_range: bool
    words: list


def word_for(value, code_map: CodeMap) -> float:
    """Unclamped word (B + 27) r - B for an offset-corrected value at word 27.

    B is the map's count of always-on units and r the current ratio that
    moves the value onto c30.
    """
    volts = (value - code_map.c30) * code_map.vlsb
    ratio = math.exp(-volts / (code_map.slope_n * thermal_voltage(code_map.soak_c)))
    base = code_map.base_units
    return (base + DEFAULT_WORD) * ratio - base


def step_lsb(lower_word, code_map: CodeMap) -> float:
    """VBE step from lower_word to the word above, in LSB."""
    base = code_map.base_units
    units = (base + lower_word + 1) / (base + lower_word)
    volts = code_map.slope_n * thermal_voltage(code_map.soak_c) * math.log(units)
    return volts / code_map.vlsb


def clamp(word):
    return min(max(word, 0), WORD_MAX)


def run_trim(tester: Tester, code_map: CodeMap, frames: int = FRAMES) -> TrimResult:
    """Trim one part at the soak temperature.

    Each reading asks the tester for two consecutive SUMs, each of frames
    frames, and drops the first, whose group holds the frame converted before
    the change of mode or word. Its mean code is the second SUM over frames.
    words lists the trim word of every sensor-mode reading in order, starting
    with 27, and a word is never read twice.
    """
    if not isinstance(frames, numbers.Integral) or frames not in SUM_FRAMES:
        raise ValueError(f"frames must be 1, 4, 16 or 64, not {frames!r}")

    # converter offset at mid-scale
    mean = _read(tester, 1, DEFAULT_WORD, frames)
    if abs(mean + 0.5 - MID_CODE) > OFFSET_LIMIT_LSB:
        raise TrimError(f"test-mode mean {mean:g} is not the force pad at mid-scale")
    offset = mean + 0.5 - MID_CODE

    # sensor at the default word
    means = {}
    words = []

    def residual(word):
        if word not in means:
            mean = _read(tester, 0, word, frames)
            if abs(mean + 0.5 - offset - code_map.c30) > PLAUSIBLE_LSB:
                raise TrimError(f"sensor mean {mean:g} at word {word} is no plausible VBE "
                                f"(map {code_map.c30:.1f} LSB at {code_map.soak_c:g} C)")
            means[word] = mean
            words.append(word)
        return means[word] + 0.5 - offset - code_map.c30

    first = residual(DEFAULT_WORD)
    raw_code = means[DEFAULT_WORD]
    computed = word_for(first + code_map.c30, code_map)
    out_of_range = not FLAG_LOW <= computed <= FLAG_HIGH

    # step by one word until the mean crosses c30
    word = clamp(math.floor(computed + 0.5))
    error = residual(word)
    direction = -1 if error > 0 else 1
    while error != 0:
        following = word + direction
        if following != clamp(following):
            lower = word if word == 0 else word - 1
            if abs(error) > 0.5 * step_lsb(lower, code_map):
                out_of_range = True
            break
        following_error = residual(following)
        if following_error == 0 or (following_error > 0) != (error > 0):
            if abs(following_error) < abs(error):
                word, error = following, following_error
            break
        word, error = following, following_error

    return TrimResult(offset_lsb=offset, raw_code=raw_code, computed_word=computed,
                      applied_word=word, residual_lsb=error, out_of_range=out_of_range,
                      words=words)


def _read(tester, tm, word, frames):
    """Mean code of one reading, its second SUM over frames."""
    path = tester.read(tm, word, frames, SUMS)
    reading = read_sums(path)
    if reading.tm != tm or reading.word != word:
        raise TrimError(f"{path}: asked for tm {tm} word {word}, "
                        f"read tm {reading.tm} word {reading.word}")
    if reading.frames != frames:
        raise TrimError(f"{path}: sums of {reading.frames} frames where {frames} were asked for")
    if len(reading.sums) != SUMS:
        raise TrimError(f"{path}: {len(reading.sums)} sums where {SUMS} were asked for")
    return reading.sums[1] / frames


def worst_corner(residuals):
    """The corner whose residual in LSB lies farthest from zero, and that residual."""
    if not residuals:
        raise ValueError("no residuals to compare")
    corner = max(residuals, key=lambda name: abs(residuals[name]))
    return corner, residuals[corner]
