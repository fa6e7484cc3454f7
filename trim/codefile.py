# ------------------------------------------------------------------------------
# codefile.py    tester code and sum files, one reading each
# ------------------------------------------------------------------------------
"""A reading is one tester step: one mode, one trim word and its values.

A code file holds the code of every frame, for example::

    dufay-thermo codes
    tm 0
    word 27
    frames 3
    712
    711
    712

A sum file holds consecutive values of the SUM register, each the sum of
frames codes, for example::

    dufay-thermo sums
    tm 0
    word 27
    frames 64
    sums 2
    45391
    45448

Values follow in the order the converter gave them, the first being the
conversion, or the group, that started straight after the change. Every line
ends with a newline, so a file cut inside a line is found as well as one cut
between lines. Blank lines after the last value are ignored.
"""

import dataclasses
import numbers
import pathlib

CODE_TITLE = "dufay-thermo codes"
SUM_TITLE = "dufay-thermo sums"
CODE_RANGE = range(0, 1024)
WORD_RANGE = range(0, 64)
SUM_FRAMES = (1, 4, 16, 64)


class CodeFileError(ValueError):
    """A code or sum file that is missing, garbled, truncated or out of range."""


@dataclasses.dataclass
class CodeReading:
    tm: int
    word: int
    codes: list


@dataclasses.dataclass
class SumReading:
    tm: int
    word: int
    frames: int
    sums: list


# ==============================================================================
# Code files
# ==============================================================================

def write_codes(path, tm: int, word: int, codes: list) -> None:
    tm, word, codes = _integers(path, tm, word, codes, "codes")
    _check_setting(path, tm, word)
    _check_codes(path, codes)
    lines = [CODE_TITLE, f"tm {tm}", f"word {word}", f"frames {len(codes)}"]
    _write(path, lines + [str(code) for code in codes])


def read_codes(path) -> CodeReading:
    path, lines = _lines(path, CODE_TITLE, "code")
    tm = _field(path, lines, 1, "tm")
    word = _field(path, lines, 2, "word")
    frames = _field(path, lines, 3, "frames")
    codes = _values(path, lines, 4)
    if frames < 1:
        raise CodeFileError(f"{path}:4: {frames} frames")
    if len(codes) != frames:
        raise CodeFileError(f"{path}: {len(codes)} codes where {frames} frames were written")
    _check_setting(path, tm, word)
    _check_codes(path, codes)
    return CodeReading(tm=tm, word=word, codes=codes)


# ==============================================================================
# Sum files
# ==============================================================================

def write_sums(path, tm: int, word: int, frames: int, sums: list) -> None:
    tm, word, sums = _integers(path, tm, word, sums, "sums")
    if not isinstance(frames, numbers.Integral):
        raise CodeFileError(f"{path}: frames must be an integer")
    frames = int(frames)
    _check_setting(path, tm, word)
    _check_sums(path, frames, sums)
    lines = [SUM_TITLE, f"tm {tm}", f"word {word}", f"frames {frames}", f"sums {len(sums)}"]
    _write(path, lines + [str(total) for total in sums])


def read_sums(path) -> SumReading:
    path, lines = _lines(path, SUM_TITLE, "sum")
    tm = _field(path, lines, 1, "tm")
    word = _field(path, lines, 2, "word")
    frames = _field(path, lines, 3, "frames")
    count = _field(path, lines, 4, "sums")
    sums = _values(path, lines, 5)
    if count < 1:
        raise CodeFileError(f"{path}:5: {count} sums")
    if len(sums) != count:
        raise CodeFileError(f"{path}: {len(sums)} sums where {count} were written")
    _check_setting(path, tm, word)
    _check_sums(path, frames, sums)
    return SumReading(tm=tm, word=word, frames=frames, sums=sums)


# ==============================================================================
# Parsing and checks
# ==============================================================================

def _write(path, lines):
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def _lines(path, title, kind):
    """Lines of a file that has its title and ends in a newline, less trailing blank lines."""
    path = pathlib.Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise CodeFileError(f"{path}: no such {kind} file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CodeFileError(f"{path}: unreadable ({error})") from None

    if not text:
        raise CodeFileError(f"{path}: empty")
    if not text.endswith("\n"):
        raise CodeFileError(f"{path}: truncated inside its last line")
    lines = text[:-1].split("\n")
    while lines and not lines[-1]:
        lines.pop()
    if not lines or lines[0] != title:
        raise CodeFileError(f"{path}:1: not a {kind} file")
    return path, lines


def _field(path, lines, index, name):
    if index >= len(lines):
        raise CodeFileError(f"{path}: truncated before '{name}'")
    parts = lines[index].split(" ")
    if len(parts) != 2 or parts[0] != name:
        raise CodeFileError(f"{path}:{index + 1}: expected '{name} N', found '{lines[index]}'")
    return _integer(path, index + 1, parts[1])


def _values(path, lines, start):
    values = []
    for number, line in enumerate(lines[start:], start + 1):
        if not line:
            raise CodeFileError(f"{path}:{number}: blank line before the last value")
        values.append(_integer(path, number, line))
    return values


def _integer(path, number, text):
    if not text or not (text.isdigit() or text[0] == "-" and text[1:].isdigit()):
        raise CodeFileError(f"{path}:{number}: not an integer: '{text}'")
    return int(text)


def _integers(path, tm, word, values, name):
    if not all(isinstance(value, numbers.Integral) for value in [tm, word, *values]):
        raise CodeFileError(f"{path}: tm, word and {name} must be integers")
    return int(tm), int(word), [int(value) for value in values]


def _check_setting(path, tm, word):
    if tm not in (0, 1):
        raise CodeFileError(f"{path}: tm {tm} is neither 0 nor 1")
    if word not in WORD_RANGE:
        raise CodeFileError(f"{path}: word {word} outside 0..63")


def _check_codes(path, codes):
    if not codes:
        raise CodeFileError(f"{path}: no codes")
    for code in codes:
        if code not in CODE_RANGE:
            raise CodeFileError(f"{path}: code {code} outside 0..1023")


def _check_sums(path, frames, sums):
    if frames not in SUM_FRAMES:
        raise CodeFileError(f"{path}: {frames} frames a sum, not 1, 4, 16 or 64")
    if not sums:
        raise CodeFileError(f"{path}: no sums")
    largest = frames * CODE_RANGE[-1]
    for total in sums:
        if not 0 <= total <= largest:
            raise CodeFileError(f"{path}: sum {total} outside 0..{largest}")
