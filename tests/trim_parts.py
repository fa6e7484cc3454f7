# ------------------------------------------------------------------------------
# trim_parts.py    simulated parts and testers for the trim tests
# ------------------------------------------------------------------------------

import math
import pathlib

import numpy

from trim.codefile import write_sums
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


def dithered_sum(value, frames):
    """Sum of frames codes of value dithered evenly across one LSB."""
    return sum(math.floor(value + (index + 0.5) / frames - 0.5) for index in range(frames))


class PartTester:
    """Converts a part's offset-free values with a fixed converter offset.

    The frames of every sum are dithered evenly across one LSB, so sum/N plus
    half an LSB is the value to within 1/(2N). sensor_sums, when given,
    replaces the sums of a sensor-mode reading, and first_sum then replaces
    the first sum after every change.
    """

    def __init__(self, folder, values, offset_lsb=0.0, first_sum=None, sensor_sums=None):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.values = values
        self.offset_lsb = offset_lsb
        self.first_sum = first_sum
        self.sensor_sums = sensor_sums
        self.requests = []

    def read(self, tm, word, frames, sums):
        self.requests.append((tm, word, frames, sums))
        value = (MID_CODE if tm else self.values[word]) + self.offset_lsb
        totals = [dithered_sum(value, frames)] * sums
        if not tm and self.sensor_sums is not None:
            totals = list(self.sensor_sums(word, frames, totals))
        if self.first_sum is not None:
            totals[0] = self.first_sum(tm, word, frames)
        path = self.folder / f"reading{len(self.requests):02d}.sums"
        write_sums(path, tm, word, frames, totals)
        return path

    def sensor_words(self):
        return [word for tm, word, frames, sums in self.requests if tm == 0]


class FileTester:
    """Returns a fixed file for one kind of reading and converts the rest."""

    def __init__(self, inner, tm, path):
        self.inner = inner
        self.tm = tm
        self.path = path

    def read(self, tm, word, frames, sums):
        if tm == self.tm:
            return self.path
        return self.inner.read(tm, word, frames, sums)
