# ------------------------------------------------------------------------------
# trim_parts.py    simulated parts and testers for the trim tests
# ------------------------------------------------------------------------------

import math
import pathlib

import numpy

from trim.codefile import write_codes
from trim.codemap import thermal_voltage

CASES = pathlib.Path(__file__).resolve().parent / "cases"
MID_CODE = 512


def device_curve(code_map):
    """VBE against word at 30 C of the typical part, in LSB."""
    rows = [line for line in (CASES / "vbe_word_curve.csv").read_text().splitlines()
            if line and not line.startswith("#")]
    assert rows[0] == "word,vbe_v"
    words, volts = zip(*(row.split(",") for row in rows[1:]))
    assert [int(word) for word in words] == list(range(64))
    return numpy.array([float(volt) for volt in volts]) / code_map.vlsb


def units_ratio(code_map, word):
    """Bias current at word over the current at word 27."""
    return (code_map.base_units + word) / (code_map.base_units + 27)


def law_values(code_map, shift_lsb, slope_n=None):
    """A part that follows the trim law exactly, shift_lsb high at word 27."""
    slope_n = code_map.slope_n if slope_n is None else slope_n
    volts = slope_n * thermal_voltage(code_map.soak_c)
    words = numpy.arange(64)
    return code_map.c30 + shift_lsb + volts * numpy.log(units_ratio(code_map, words)) / code_map.vlsb


def linear_values(code_map, crossing_word, lsb_per_word):
    """A part whose mean rises linearly with the word and meets c30 at crossing_word."""
    return code_map.c30 + lsb_per_word * (numpy.arange(64) - crossing_word)


class PartTester:
    """Converts a part's offset-free values with a fixed converter offset.

    The kept frames of a reading are dithered evenly across one LSB, so their
    mean plus half an LSB is the value to within half an LSB over their count.
    first_code, when given, replaces the first conversion after every change.
    """

    def __init__(self, folder, values, offset_lsb=0.0, first_code=None, sensor_codes=None):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.values = values
        self.offset_lsb = offset_lsb
        self.first_code = first_code
        self.sensor_codes = sensor_codes
        self.requests = []

    def read(self, tm, word, frames):
        self.requests.append((tm, word, frames))
        value = (MID_CODE if tm else self.values[word]) + self.offset_lsb
        kept = frames - 1
        codes = [math.floor(value + (index + 0.5) / kept - 0.5) for index in range(kept)]
        if not tm and self.sensor_codes is not None:
            codes = list(self.sensor_codes(word, codes))
        first = codes[0] if self.first_code is None else self.first_code(tm, word)
        path = self.folder / f"reading{len(self.requests):02d}.codes"
        write_codes(path, tm, word, [first] + codes)
        return path

    def sensor_words(self):
        return [word for tm, word, frames in self.requests if tm == 0]


class FileTester:
    """Returns a fixed file for one kind of reading and converts the rest."""

    def __init__(self, inner, tm, path):
        self.inner = inner
        self.tm = tm
        self.path = path

    def read(self, tm, word, frames):
        if tm == self.tm:
            return self.path
        return self.inner.read(tm, word, frames)
