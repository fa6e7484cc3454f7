# ------------------------------------------------------------------------------
# converter.py    SAR converter code with comparator offset and noise
# ------------------------------------------------------------------------------

import dataclasses

import numpy as np

CODES = 1024
T_SOAK_C = 30.0


@dataclasses.dataclass(frozen=True)
class Offset:
    """Comparator offset Vos(T) = at_soak + slope (T - 30 C), inp - inn at which out goes high."""

    at_soak: float           # V
    slope: float             # V/K

    @classmethod
    def fit(cls, temps_c, offsets):
        temps_c = np.asarray(temps_c, dtype=float)
        offsets = np.asarray(offsets, dtype=float)
        if temps_c.size < 2 or temps_c.shape != offsets.shape or np.ptp(temps_c) == 0:
            raise ValueError("an offset line needs two temperatures or more")
        slope, intercept = np.polyfit(temps_c - T_SOAK_C, offsets, 1)
        return cls(at_soak=float(intercept), slope=float(slope))

    def at(self, temp_c):
        return self.at_soak + self.slope * (np.asarray(temp_c, dtype=float) - T_SOAK_C)


@dataclasses.dataclass(frozen=True)
class Converter:
    """code = floor((vin - Vos(T)/k + noise) / VLSB), clamped to 0..1023."""

    vref: float              # V
    attenuation: float       # k = Ctot/(Ctot + Cp)
    offset: Offset
    noise_sigma: float = 0.0 # V rms at the comparator input

    def __post_init__(self):
        if not 0 < self.attenuation <= 1:
            raise ValueError(f"top-plate attenuation {self.attenuation} outside 0..1")
        if self.vref <= 0 or self.noise_sigma < 0:
            raise ValueError("VREF must be positive and the noise sigma not negative")

    @property
    def vlsb(self):
        return self.vref / CODES

    def input_offset(self, temp_c):
        """Vos(T)/k, the comparator offset referred to the sampled input."""
        return self.offset.at(temp_c) / self.attenuation

    def continuous(self, vin, temp_c):
        """vin/VLSB less the offset, in LSB, before the floor."""
        return (np.asarray(vin, dtype=float) - self.input_offset(temp_c)) / self.vlsb

    def code(self, vin, temp_c, noise=0.0):
        level = (np.asarray(vin, dtype=float) - self.input_offset(temp_c) + noise) / self.vlsb
        return np.clip(np.floor(level), 0, CODES - 1).astype(int)

    def noisy_codes(self, vin, temp_c, frames, generator):
        """frames conversions of one input, each with its own noise draw."""
        noise = generator.normal(0.0, self.noise_sigma, size=frames) if self.noise_sigma else 0.0
        return self.code(np.full(frames, vin, dtype=float), temp_c, noise)
