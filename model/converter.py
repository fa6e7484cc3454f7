# ------------------------------------------------------------------------------
# converter.py    SAR converter with bit weights, offset, noise and VREF
# ------------------------------------------------------------------------------

import dataclasses

import numpy as np
from scipy import special

CODES = 1024
BITS = 10
T_SOAK_C = 30.0
IDEAL_WEIGHTS = tuple(2.0 ** bit / CODES for bit in range(BITS))

# bits of every code, bit 0 first
CODE_BITS = (np.arange(CODES)[:, None] >> np.arange(BITS)) & 1


def through_points(temps_c, values):
    """Coefficients of the polynomial through every point, highest power first."""
    temps_c = np.asarray(temps_c, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps_c.ndim != 1 or temps_c.shape != values.shape or temps_c.size == 0:
        raise ValueError("points need equal, non-empty vectors")
    if np.unique(temps_c).size != temps_c.size:
        raise ValueError(f"points repeat a temperature: {temps_c}")
    return np.polyfit(temps_c - T_SOAK_C, values, temps_c.size - 1)


@dataclasses.dataclass(frozen=True)
class Offset:
    """Comparator offset Vos(T), inp - inn at which out goes high, through every search."""

    temps_c: tuple
    values: tuple            # V

    def __post_init__(self):
        object.__setattr__(self, "_coefficients", through_points(self.temps_c, self.values))

    @classmethod
    def constant(cls, value):
        return cls(temps_c=(T_SOAK_C,), values=(float(value),))

    def at(self, temp_c):
        return np.polyval(self._coefficients, np.asarray(temp_c, dtype=float) - T_SOAK_C)


@dataclasses.dataclass(frozen=True)
class Noise:
    """Comparator input noise sigma, linear in temperature between its estimates."""

    temps_c: tuple
    sigmas: tuple            # V rms at the comparator input

    def __post_init__(self):
        if len(self.temps_c) != len(self.sigmas) or not self.temps_c:
            raise ValueError("noise needs one sigma a temperature")
        if min(self.sigmas) < 0:
            raise ValueError("a noise sigma cannot be negative")
        if list(self.temps_c) != sorted(set(self.temps_c)):
            raise ValueError(f"noise temperatures must rise: {self.temps_c}")

    @classmethod
    def none(cls):
        return cls(temps_c=(T_SOAK_C,), sigmas=(0.0,))

    def at(self, temp_c):
        temp_c = np.asarray(temp_c, dtype=float)
        if len(self.temps_c) == 1:
            return np.full_like(temp_c, self.sigmas[0])
        slope = np.diff(self.sigmas) / np.diff(self.temps_c)
        index = np.clip(np.searchsorted(self.temps_c, temp_c) - 1, 0, len(self.temps_c) - 2)
        return np.asarray(self.sigmas)[index] + slope[index] * (
            temp_c - np.asarray(self.temps_c)[index])


def trial_levels(weights):
    """Trial level of every code, in parts of VREF: the sum of its bits' weights."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (BITS,) or np.any(weights <= 0):
        raise ValueError(f"need {BITS} positive bit weights, not {weights}")
    return CODE_BITS @ weights


def transition_levels(weights):
    """Input level, in parts of VREF, at which the code first reaches each of 1..1023.

    The SAR keeps a trial bit when the level reaches the sum of the kept bits'
    weights and its own, so a code's own trial level is the sum of its bits'
    weights. The search is monotonic in the level, so the code reaches c at the
    lowest trial level of c and every code above it.
    """
    trials = trial_levels(weights)
    return np.minimum.accumulate(trials[::-1])[::-1][1:]


@dataclasses.dataclass(frozen=True)
class Converter:
    """code = SAR(vin - Vos(T)/k + noise, against the bit weights times VREF).

    VREF at use is the VREF of the trim times (1 + vref_error) and
    (1 + vref_tc (T - 30 C)); both are zero where use and trim share one VREF.
    """

    vref: float              # V, at the trim
    attenuation: float       # k = Ctot/(Ctot + Cp)
    offset: Offset
    noise: Noise = dataclasses.field(default_factory=Noise.none)
    weights: tuple = IDEAL_WEIGHTS
    vref_error: float = 0.0  # VREF ratio of use to trim, less one
    vref_tc: float = 0.0     # 1/K

    def __post_init__(self):
        if not 0 < self.attenuation <= 1:
            raise ValueError(f"top-plate attenuation {self.attenuation} outside 0..1")
        if self.vref <= 0 or self.vref_error <= -1:
            raise ValueError("VREF must be positive")
        object.__setattr__(self, "_levels", transition_levels(self.weights))

    @property
    def vlsb(self):
        return self.vref / CODES

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)

    def vref_at(self, temp_c):
        temp_c = np.asarray(temp_c, dtype=float)
        return self.vref * (1 + self.vref_error) * (1 + self.vref_tc * (temp_c - T_SOAK_C))

    def input_offset(self, temp_c):
        """Vos(T)/k, the comparator offset referred to the sampled input."""
        return self.offset.at(temp_c) / self.attenuation

    def input_noise(self, temp_c):
        """Noise sigma referred to the sampled input, V."""
        return self.noise.at(temp_c) / self.attenuation

    def level(self, vin, temp_c, noise=0.0):
        """Input less the offset, in parts of VREF at use."""
        vin = np.asarray(vin, dtype=float)
        return (vin - self.input_offset(temp_c) + noise) / self.vref_at(temp_c)

    def continuous(self, vin, temp_c):
        """Level in LSB of an ideal DAC, before any decision."""
        return self.level(vin, temp_c) * CODES

    def code(self, vin, temp_c, noise=0.0):
        levels = np.asarray(self.level(vin, temp_c, noise))
        return np.searchsorted(self._levels, levels, side="right").astype(int)

    def moments(self, vin, temp_c):
        """Mean and variance of the code under the comparator's noise.

        The code is the count of transition levels that the noisy level
        reaches. With p_c the normal probability of reaching level c, the mean
        is the sum of p_c and the mean square the sum of (2c - 1) p_c.
        """
        levels = np.asarray(self.level(vin, temp_c), dtype=float)
        sigmas = np.broadcast_to(self.input_noise(temp_c) / self.vref_at(temp_c), levels.shape)
        weights = 2 * np.arange(1, CODES) - 1
        means, variances = np.empty(levels.shape), np.empty(levels.shape)
        for index, (level, sigma) in enumerate(zip(levels.ravel(), sigmas.ravel())):
            if sigma == 0:
                reached = (self._levels <= level).astype(float)
            else:
                reached = special.ndtr((level - self._levels) / sigma)
            mean = reached.sum()
            means.flat[index] = mean
            variances.flat[index] = max(float(weights @ reached) - mean ** 2, 0.0)
        return means, variances

    def mean_code(self, vin, temp_c):
        """Expected code under the comparator's noise, with its dither ripple."""
        return self.moments(vin, temp_c)[0]
