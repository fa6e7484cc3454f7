# ------------------------------------------------------------------------------
# codemap.py    code-to-temperature map of the typical part
# ------------------------------------------------------------------------------

import math
import pathlib

import numpy

MAP_FILE = pathlib.Path(__file__).resolve().parent / "vbe_map.csv"
COLUMNS = "temp_c,value_lsb"
KEYS = ("vlsb_v", "slope_n", "soak_c", "base_units")
KELVIN = 273.15
BOLTZMANN_OVER_Q = 8.617333262e-5


class MapError(ValueError):
    """A map table that is missing, garbled or not monotonic."""


def thermal_voltage(temp_c):
    """kT/q in volts at temp_c."""
    return BOLTZMANN_OVER_Q * (temp_c + KELVIN)


class CodeMap:
    """Offset-corrected value against temperature, word 27 at 1.8 V.

    A value is the continuous estimate behind integer codes, mean(code) + 0.5
    less the offset, in LSB. Outside the table both directions extrapolate
    along the end segments. base_units is the sensor's count of always-on
    mirror units, so the bias current at word w is (base_units + w) units.
    """

    def __init__(self, temps_c, values_lsb, slope_n, vlsb, soak_c=30.0, *, base_units):
        self.temps_c = numpy.asarray(temps_c, dtype=float)
        self.values_lsb = numpy.asarray(values_lsb, dtype=float)
        self.slope_n = float(slope_n)
        self.vlsb = float(vlsb)
        self.soak_c = float(soak_c)
        self.base_units = base_units

        if self.temps_c.ndim != 1 or self.temps_c.shape != self.values_lsb.shape:
            raise MapError("temperatures and values differ in length")
        if len(self.temps_c) < 2:
            raise MapError("a map needs two points or more")
        if not numpy.all(numpy.isfinite(self.temps_c)) or not numpy.all(numpy.isfinite(self.values_lsb)):
            raise MapError("a map point is not a number")
        if not numpy.all(numpy.diff(self.temps_c) > 0):
            raise MapError("temperatures do not rise")
        # VBE falls with temperature, so a rising value is a flipped slope
        if not numpy.all(numpy.diff(self.values_lsb) < 0):
            raise MapError("values do not fall with temperature")
        if not self.temps_c[0] <= self.soak_c <= self.temps_c[-1]:
            raise MapError(f"soak temperature {self.soak_c} C outside the map")
        if not 0.5 < self.slope_n < 2 or not math.isfinite(self.slope_n):
            raise MapError(f"slope n of {self.slope_n} is not a device slope")
        if not 0 < self.vlsb < 0.01:
            raise MapError(f"VLSB of {self.vlsb} V")
        if self.base_units != int(self.base_units) or not 1 <= self.base_units <= 1000:
            raise MapError(f"base units of {self.base_units} is not a unit count")
        self.base_units = int(self.base_units)

        self.c30 = self.value_at(self.soak_c)

    def value_at(self, temp_c: float) -> float:
        return float(_line(temp_c, self.temps_c, self.values_lsb))

    def temperature(self, value: float) -> float:
        return float(_line(value, self.values_lsb[::-1], self.temps_c[::-1]))


def _line(x, xs, ys):
    """Piecewise-linear through (xs, ys), xs rising, extended past both ends."""
    if x < xs[0]:
        return ys[0] + (x - xs[0]) * (ys[1] - ys[0]) / (xs[1] - xs[0])
    if x > xs[-1]:
        return ys[-1] + (x - xs[-1]) * (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
    return numpy.interp(x, xs, ys)


def load_map(path=None) -> CodeMap:
    path = pathlib.Path(path) if path is not None else MAP_FILE
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except FileNotFoundError:
        raise MapError(f"{path}: no such map") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MapError(f"{path}: unreadable ({error})") from None

    settings = {}
    points = []
    header_seen = False
    for number, line in enumerate(lines, 1):
        if line.startswith("#"):
            key, equals, value = line[1:].partition("=")
            if equals and key.strip() in KEYS:
                settings[key.strip()] = _number(path, number, value)
            continue
        if not header_seen:
            if line != COLUMNS:
                raise MapError(f"{path}:{number}: expected '{COLUMNS}'")
            header_seen = True
            continue
        fields = line.split(",")
        if len(fields) != 2:
            raise MapError(f"{path}:{number}: garbled row '{line}'")
        points.append([_number(path, number, field) for field in fields])

    missing = [key for key in KEYS if key not in settings]
    if missing:
        raise MapError(f"{path}: missing {', '.join(missing)}")
    if not points:
        raise MapError(f"{path}: no map rows")
    temps, values = zip(*points)
    try:
        return CodeMap(temps, values, settings["slope_n"], settings["vlsb_v"], settings["soak_c"],
                       base_units=settings["base_units"])
    except MapError as error:
        raise MapError(f"{path}: {error}") from None


def _number(path, number, text):
    try:
        value = float(text)
    except ValueError:
        raise MapError(f"{path}:{number}: not a number: '{text.strip()}'") from None
    if not math.isfinite(value):
        raise MapError(f"{path}:{number}: not a finite number")
    return value
