# ------------------------------------------------------------------------------
# tester.py    tester whose sums come from the model
# ------------------------------------------------------------------------------

import pathlib

from trim.codefile import write_sums

from .converter import Converter
from .sensor import Sensor


class ModelTester:
    """Tester at the soak temperature and 1.8 V, summing the model's codes.

    Each sum is the nearest whole number to its frames' expected codes under
    the comparator's noise, so a reading's mean carries the dither ripple and
    the noise of the mean is left to its 3-sigma bound. The first frame after
    a change converts what was set before it, as a frame whose sampling ended
    before the change does, so that a procedure that keeps the first sum is
    seen to be off. Test mode has its own converter, because the offset at
    mid-scale differs from the offset at the sensor's codes.
    """

    def __init__(self, sensor: Sensor, converter: Converter, testmode: Converter,
                 temp_c: float, folder):
        self.sensor = sensor
        self.converters = {0: converter, 1: testmode}
        self.temp_c = float(temp_c)
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.previous = None
        self.readings = 0

    def mean(self, tm, word):
        """Expected code of one frame."""
        converter = self.converters[tm]
        level = converter.vref / 2 if tm else float(self.sensor.vbe(self.temp_c, word))
        return float(converter.mean_code(level, self.temp_c))

    def read(self, tm: int, word: int, frames: int, sums: int) -> pathlib.Path:
        if tm not in (0, 1) or not 0 <= word <= 63 or frames < 1 or sums < 1:
            raise ValueError(f"tester asked for tm {tm}, word {word}, {sums} sums of {frames}")
        setting = (tm, word)
        mean = self.mean(*setting)
        first = mean if self.previous in (None, setting) else self.mean(*self.previous)
        values = [round(first + (frames - 1) * mean)] + [round(frames * mean)] * (sums - 1)
        self.previous = setting

        self.readings += 1
        path = self.folder / f"reading_{self.readings:03d}_tm{tm}_word{word}.sums"
        write_sums(path, tm, word, frames, [int(value) for value in values])
        return path
