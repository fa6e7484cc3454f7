# ------------------------------------------------------------------------------
# readout.py    temperature readout of a trimmed model part
# ------------------------------------------------------------------------------

import dataclasses
import math

import numpy as np
from scipy import optimize

from trim.procedure import FRAMES as TRIM_FRAMES

from .converter import IDEAL_WEIGHTS, T_SOAK_C, Converter
from .sensor import WORDS, Sensor

FULL_RANGE = (0.0, 70.0)
BODY_RANGE = (30.0, 45.0)
STEP_C = 0.05
TESTER_SUPPLY = 1.8
NOISE_SIGMAS = 3

# a VREF ratio error of 0.1% between use and trim
VREF_STEP = 1e-3
# a VREF temperature coefficient of 10 ppm/K
VREF_TC_STEP = 1e-5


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


def trim_bound_lsb(tester: Converter, testmode: Converter, sensor_vin, soak_c=T_SOAK_C,
                   frames=TRIM_FRAMES):
    """3 sigma of the difference of the trim's two means, test mode and sensor, in LSB."""
    variance = sum(float(converter.moments(vin, soak_c)[1])
                   for converter, vin in ((testmode, tester.vref / 2), (tester, sensor_vin)))
    return NOISE_SIGMAS * math.sqrt(variance / frames)


@dataclasses.dataclass(frozen=True)
class Errors:
    """Readout errors in degC over one range, each the worst absolute value.

    total is the readout itself, with noise and the trim's reading as 3-sigma
    bounds; the others are one effect each against the exactly trimmed part.
    """

    frames: int
    total: float
    deterministic: float
    worst_temp_c: float
    worst_supply: float
    noise: float             # 3 sigma of the reading's spread under the noise
    noise_rms: float         # rms of the comparator's noise in the reading
    quantization: float      # floor, or dither ripple when averaged
    trim_step: float
    trim_reading: float      # the trim's means against exact, and their 3-sigma bound
    offset_drift: float
    supply: float
    curvature: float
    dac: float               # bit weights against an ideal DAC, after the trim at the soak


@dataclasses.dataclass(frozen=True)
class Readout:
    sensors: dict            # supply in V to its fitted Sensor
    converters: dict         # supply in V to its Converter, with VREF as in use
    code_map: object
    word: int                # applied trim word
    offset_lsb: float        # test-mode offset that the trim read
    word_exact: float        # continuous word that trims the part exactly
    trim_bound: float        # LSB, 3 sigma of the trim's reading

    @property
    def tester(self):
        return self.converters[TESTER_SUPPLY]

    def vbe(self, supply, temps, word=None):
        return self.sensors[supply].vbe(temps, self.word if word is None else word)

    def exact_offset(self):
        """Offset of a noiseless, continuous reading at the soak and the tester's supply."""
        return float(-self.tester.input_offset(self.code_map.soak_c) / self.tester.vlsb)

    def error(self, values, temps):
        return map_temperatures(self.code_map, values) - temps

    def slope(self, temps):
        """LSB per degC of the map at each temperature."""
        values = np.array([self.code_map.value_at(float(temp)) for temp in temps])
        return np.abs(np.gradient(values, temps))

    def values(self, supply, temps, frames):
        """Code, or mean code under the noise, plus half an LSB, less the trim's offset."""
        converter = self.converters[supply]
        vbe = self.vbe(supply, temps)
        codes = converter.code(vbe, temps) if frames == 1 else converter.mean_code(vbe, temps)
        return codes + 0.5 - self.offset_lsb

    def noise_lsb(self, supply, temps, frames):
        """rms of the comparator's noise in one reading, LSB."""
        converter = self.converters[supply]
        return converter.input_noise(temps) / converter.vlsb / math.sqrt(frames)

    def code_spread_lsb(self, supply, temps, frames):
        """rms of a mean of frames codes under the noise, LSB, quantizer's share included."""
        variance = self.converters[supply].moments(self.vbe(supply, temps), temps)[1]
        return np.sqrt(variance / frames)

    def spread_lsb(self, supply, temps, frames):
        """rms of one reading, LSB: the comparator's noise for one code, and for
        a mean the code's whole spread under that noise, over frames."""
        if frames == 1:
            return self.noise_lsb(supply, temps, 1)
        return self.code_spread_lsb(supply, temps, frames)

    def resolution(self, low, high, frames):
        """Largest rms of one reading, degC, the code's spread under the noise over frames."""
        temps = temperature_grid(low, high)
        return max(float(np.max(self.code_spread_lsb(supply, temps, frames) / self.slope(temps)))
                   for supply in self.converters)

    def write_curve(self, path, low, high, frames=(1, 16)):
        """Readout error against temperature at every supply and length, as CSV."""
        temps = temperature_grid(low, high)
        lines = ["temp_c,vdd,frames,error_c"]
        for count in frames:
            for supply in self.sensors:
                errors = self.error(self.values(supply, temps, count), temps)
                lines += [f"{temp:.2f},{supply:g},{count},{error:.5f}"
                          for temp, error in zip(temps, errors)]
        path.write_text("\n".join(lines) + "\n")

    def vref_sensitivity(self, low, high, ratio=VREF_STEP, tc=0.0):
        """Largest change of a noiseless, continuous reading for a VREF error at use, degC."""
        temps = temperature_grid(low, high)
        base = self.tester
        moved = base.replace(vref_error=ratio, vref_tc=tc)
        vbe = self.vbe(TESTER_SUPPLY, temps)
        shift = (moved.continuous(vbe, temps) - base.continuous(vbe, temps))
        return float(np.max(np.abs(shift) / self.slope(temps)))

    def errors(self, low, high, frames=1):
        temps = temperature_grid(low, high)
        slope = self.slope(temps)
        exact = self.exact_offset()
        tester = self.tester
        ideal = tester.replace(weights=IDEAL_WEIGHTS)

        # whole readout, each supply with its own VBE and offsets
        trim_c = self.trim_bound / slope
        total, deterministic = 0.0, 0.0
        worst_temp, worst_supply = low, TESTER_SUPPLY
        noise, noise_rms = 0.0, 0.0
        for supply in self.sensors:
            error = np.abs(self.error(self.values(supply, temps, frames), temps))
            spread_c = self.spread_lsb(supply, temps, frames) / slope
            bound = error + NOISE_SIGMAS * spread_c + trim_c
            deterministic = max(deterministic, float(error.max()))
            noise = max(noise, float(NOISE_SIGMAS * spread_c.max()))
            noise_rms = max(noise_rms, float(np.max(self.noise_lsb(supply, temps, frames)
                                                    / slope)))
            if bound.max() > total:
                total = float(bound.max())
                worst_temp = float(temps[bound.argmax()])
                worst_supply = supply

        # Each contribution below is a readout with that one effect against the
        # exactly trimmed part at the tester's supply, read without decisions,
        # through an ideal DAC, with its offset at the soak removed exactly.
        # Curvature is that part against the map.
        def continuous(word, drift=False, converter=tester, supply=TESTER_SUPPLY):
            offset_temps = temps if drift else np.full_like(temps, self.code_map.soak_c)
            vbe = self.vbe(supply, temps, word)
            return (vbe - converter.input_offset(offset_temps)) / tester.vlsb

        reference = self.error(continuous(self.word_exact) - exact, temps)
        curvature = float(np.max(np.abs(reference)))

        def against(values):
            return float(np.max(np.abs(self.error(values, temps) - reference)))

        # The trim reads the offset and the sensor as means and moves the word
        # until their difference meets the map, so an error of the offset's
        # reading moves the word with it and only its PTAT part stays. word_read
        # is the continuous word that the trim's offset reading asks for; the
        # step is the applied word against it.
        word_read = exact_word(self.sensors[TESTER_SUPPLY], self.code_map, tester.vlsb,
                               shift_lsb=self.offset_lsb - exact)
        read = self.error(continuous(word_read) - self.offset_lsb, temps)
        trim_reading = (float(np.max(np.abs(read - reference))) + float(trim_c.max()))
        trim_step = float(np.max(np.abs(self.error(continuous(self.word) - self.offset_lsb, temps)
                                        - read)))
        offset_drift = against(continuous(self.word_exact, drift=True) - exact)
        supply_error = max(against(continuous(self.word_exact, converter=self.converters[supply],
                                              supply=supply) - exact)
                           for supply in self.sensors)

        # decisions of an ideal DAC on the trimmed part: the floor, or the
        # dither ripple of the mean
        vbe = self.vbe(TESTER_SUPPLY, temps)
        level = ideal.continuous(vbe, temps)
        decided = (ideal.code(vbe, temps) if frames == 1 else ideal.mean_code(vbe, temps)) + 0.5
        quantization = float(np.max(np.abs(self.error(decided - self.offset_lsb, temps)
                                           - self.error(level - self.offset_lsb, temps))))

        # the DAC's weights against ideal ones, each read as a mean under the
        # noise, less their difference at the soak
        soak = np.array([self.code_map.soak_c])
        vbe_soak = self.vbe(TESTER_SUPPLY, soak)
        at_soak = float(tester.mean_code(vbe_soak, soak)[0] - ideal.mean_code(vbe_soak, soak)[0])
        dac = float(np.max(np.abs(tester.mean_code(vbe, temps) - ideal.mean_code(vbe, temps)
                                  - at_soak) / slope))

        return Errors(frames=frames, total=total, deterministic=deterministic,
                      worst_temp_c=worst_temp, worst_supply=worst_supply, noise=noise,
                      noise_rms=noise_rms, quantization=quantization, trim_step=trim_step,
                      trim_reading=trim_reading, offset_drift=offset_drift, supply=supply_error,
                      curvature=curvature, dac=dac)
