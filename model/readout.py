# ------------------------------------------------------------------------------
# readout.py    temperature readout of a trimmed model part
# ------------------------------------------------------------------------------

import dataclasses

import numpy as np
from scipy import optimize

from .converter import Converter
from .sensor import WORDS, Sensor

FULL_RANGE = (0.0, 70.0)
BODY_RANGE = (30.0, 45.0)
STEP_C = 0.05
TESTER_SUPPLY = 1.8
NOISE_SIGMAS = 3


def temperature_grid(low, high):
    return np.linspace(low, high, int(round((high - low) / STEP_C)) + 1)


def map_temperatures(code_map, values):
    return np.array([code_map.temperature(float(value)) for value in np.ravel(values)])


def exact_word(sensor: Sensor, code_map, vlsb, shift_lsb=0.0):
    """Continuous word at which VBE at the soak is the map's c30 plus shift_lsb, within 0..63."""
    target = (code_map.c30 + shift_lsb) * vlsb

    def error(word):
        return float(sensor.vbe(code_map.soak_c, word)) - target

    if error(0) >= 0:
        return 0.0
    if error(WORDS - 1) <= 0:
        return float(WORDS - 1)
    return float(optimize.brentq(error, 0, WORDS - 1, xtol=1e-9))


@dataclasses.dataclass(frozen=True)
class Errors:
    """Readout errors in degC, each the worst absolute value over its range."""

    total: float
    noiseless: float
    worst_temp_c: float
    worst_supply: float
    quantization: float
    trim_step: float
    offset_drift: float
    supply: float
    curvature: float
    noise: float


@dataclasses.dataclass(frozen=True)
class Readout:
    sensors: dict            # supply in V to its fitted Sensor
    converter: Converter
    code_map: object
    word: int                # applied trim word
    offset_lsb: float        # test-mode offset that the trim measured
    word_exact: float        # continuous word that trims the part exactly

    def raw(self, supply, temps, word, drift=True):
        """Continuous code before the floor, with the offset at its temperature or at the soak."""
        vbe = self.sensors[supply].vbe(temps, word)
        offset_temps = temps if drift else np.full_like(temps, self.code_map.soak_c)
        return np.asarray(self.converter.continuous(vbe, offset_temps))

    def exact_offset(self):
        """Test-mode offset of a noiseless, continuous reading at the soak."""
        return float(-self.converter.input_offset(self.code_map.soak_c) / self.converter.vlsb)

    def error(self, values, temps):
        return map_temperatures(self.code_map, values) - temps

    def codes(self, supply, temps):
        """Noiseless codes of the trimmed part."""
        return self.converter.code(self.sensors[supply].vbe(temps, self.word), temps)

    def write_curve(self, path, low, high):
        """Noiseless readout error against temperature at every supply, as CSV."""
        temps = temperature_grid(low, high)
        lines = ["temp_c,vdd,error_c"]
        for supply in self.sensors:
            values = self.codes(supply, temps) + 0.5 - self.offset_lsb
            for temp, error in zip(temps, self.error(values, temps)):
                lines.append(f"{temp:.2f},{supply:g},{error:.5f}")
        path.write_text("\n".join(lines) + "\n")

    def errors(self, low, high):
        temps = temperature_grid(low, high)
        exact = self.exact_offset()
        reference = self.error(self.raw(TESTER_SUPPLY, temps, self.word_exact, drift=False) - exact,
                               temps)

        # whole readout, noiseless, each supply with its own VBE
        noiseless, worst_temp, worst_supply = 0.0, low, TESTER_SUPPLY
        for supply in self.sensors:
            values = self.codes(supply, temps) + 0.5 - self.offset_lsb
            error = np.abs(self.error(values, temps))
            if error.max() > noiseless:
                noiseless = float(error.max())
                worst_temp = float(temps[error.argmax()])
                worst_supply = supply

        # Each contribution below is a readout with that one effect against the
        # exactly trimmed part at 1.8 V, read without quantization and with its
        # offset at the soak removed exactly. Curvature is that part against
        # the map.
        curvature = float(np.max(np.abs(reference)))

        # trim as done: word step, noise of the means and the offset reading
        trimmed = self.raw(TESTER_SUPPLY, temps, self.word, drift=False) - self.offset_lsb
        trim_step = float(np.max(np.abs(self.error(trimmed, temps) - reference)))

        # comparator offset at each temperature against the offset at the soak
        drifted = self.raw(TESTER_SUPPLY, temps, self.word_exact, drift=True) - exact
        offset_drift = float(np.max(np.abs(self.error(drifted, temps) - reference)))

        # 1.7 V and 1.9 V, each with its own VBE
        supply_error = 0.0
        for supply in self.sensors:
            values = self.raw(supply, temps, self.word_exact, drift=False) - exact
            supply_error = max(supply_error,
                               float(np.max(np.abs(self.error(values, temps) - reference))))

        # floor of the converter on the trimmed part
        continuous = self.raw(TESTER_SUPPLY, temps, self.word)
        quantized = np.floor(continuous) + 0.5
        quantization = float(np.max(np.abs(self.error(quantized - self.offset_lsb, temps)
                                           - self.error(continuous - self.offset_lsb, temps))))

        # 3 sigma of one conversion's noise through the map's local slope
        lsb_per_c = np.abs(np.gradient(
            np.array([self.code_map.value_at(float(temp)) for temp in temps]), temps))
        noise = float(NOISE_SIGMAS * self.converter.noise_sigma / self.converter.vlsb
                      / lsb_per_c.min())

        return Errors(total=noiseless + noise, noiseless=noiseless, worst_temp_c=worst_temp,
                      worst_supply=worst_supply, quantization=quantization, trim_step=trim_step,
                      offset_drift=offset_drift, supply=supply_error, curvature=curvature,
                      noise=noise)
