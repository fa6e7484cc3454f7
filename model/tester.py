# ------------------------------------------------------------------------------
# tester.py    tester whose codes come from the model
# ------------------------------------------------------------------------------

import pathlib

import numpy as np

from trim.codefile import write_codes

from .converter import Converter
from .sensor import Sensor


class ModelTester:
    """Tester at the soak temperature and 1.8 V, converting the model's VBE.

    The first frame of a reading converts what was set before the change, as a
    frame whose sampling ended before the change does, so that a procedure
    that keeps it is seen to be off.
    """

    def __init__(self, sensor: Sensor, converter: Converter, temp_c: float, folder,
                 seed: int):
        self.sensor = sensor
        self.converter = converter
        self.temp_c = float(temp_c)
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.generator = np.random.default_rng(seed)
        self.previous = None
        self.readings = 0

    def level(self, tm, word):
        """Converter input in V: VFORCE at VREF/2 in test mode, else the sensor's VBE."""
        if tm:
            return self.converter.vref / 2
        return float(self.sensor.vbe(self.temp_c, word))

    def read(self, tm: int, word: int, frames: int) -> pathlib.Path:
        if tm not in (0, 1) or not 0 <= word <= 63 or frames < 1:
            raise ValueError(f"tester asked for tm {tm}, word {word}, {frames} frames")
        setting = (tm, word)
        codes = self.converter.noisy_codes(self.level(*setting), self.temp_c, frames,
                                           self.generator).tolist()
        if self.previous is not None and self.previous != setting:
            codes[0] = int(self.converter.noisy_codes(self.level(*self.previous), self.temp_c,
                                                      1, self.generator)[0])
        self.previous = setting

        self.readings += 1
        path = self.folder / f"reading_{self.readings:03d}_tm{tm}_word{word}.codes"
        write_codes(path, tm, word, [int(code) for code in codes])
        return path
