# ------------------------------------------------------------------------------
# sensor.py    PNP VBE against temperature and trim word
# ------------------------------------------------------------------------------

import dataclasses

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_C = 273.15
T_REFERENCE = 303.15
DEFAULT_WORD = 27
WORDS = 64


def kelvin(temp_c):
    return np.asarray(temp_c, dtype=float) + ZERO_C


def thermal_voltage(temp_k):
    return BOLTZMANN * np.asarray(temp_k, dtype=float) / CHARGE


def trim_ratio(table, word):
    """I(w)/I(27), linear between words because each word adds one unit."""
    table = np.asarray(table, dtype=float)
    if table.shape != (WORDS,):
        raise ValueError(f"trim table has {table.size} words, not {WORDS}")
    word = np.asarray(word, dtype=float)
    if np.any(word < 0) or np.any(word > WORDS - 1):
        raise ValueError(f"trim word outside 0..{WORDS - 1}: {word}")
    return np.interp(word, np.arange(WORDS), table) / table[DEFAULT_WORD]


# ==============================================================================
# Model
# ==============================================================================

@dataclasses.dataclass(frozen=True)
class Sensor:
    """VBE(T, w) = VG - (VG - VBE(Tr, w)) T/Tr - (XTI - m)(kT/q) ln(T/Tr)."""

    vg: float                # V, VG(Tr)
    vbe_reference: float     # V, VBE(Tr, 27)
    slope_n: float           # VBE(Tr, w) = VBE(Tr, 27) + n (kT/q) ln(I(w)/I(27))
    xti_m: float             # XTI - m
    table: tuple             # emitter current at each word, Tr

    def vbe_at_reference(self, word):
        ratio = trim_ratio(self.table, word)
        return self.vbe_reference + self.slope_n * thermal_voltage(T_REFERENCE) * np.log(ratio)

    def vbe(self, temp_c, word=DEFAULT_WORD):
        temp = kelvin(temp_c)
        scale = temp / T_REFERENCE
        return (self.vg - (self.vg - self.vbe_at_reference(word)) * scale
                - self.xti_m * thermal_voltage(temp) * np.log(scale))


# ==============================================================================
# Fit
# ==============================================================================

@dataclasses.dataclass(frozen=True)
class Fit:
    sensor: Sensor
    residual_rms: float      # V
    residual_max: float      # V
    points: int


def fit(temp_c, word, vbe, table):
    """Least-squares fit of VG, VBE(Tr, 27), n and XTI - m to DC points.

    The model is linear in the four, with
    VBE = VG (1 - T/Tr) + VBE(Tr, 27) T/Tr + n (kT/q) ln(I(w)/I(27)) - (XTI - m)(kT/q) ln(T/Tr).
    """
    temp = kelvin(temp_c)
    vbe = np.asarray(vbe, dtype=float)
    if not (temp.shape == vbe.shape == np.shape(word)) or vbe.size < 8:
        raise ValueError("fit needs equal vectors of at least 8 points")
    scale = temp / T_REFERENCE
    thermal = thermal_voltage(temp)
    log_ratio = np.log(trim_ratio(table, word))
    log_scale = np.log(scale)
    if np.ptp(log_ratio) == 0 or np.ptp(scale) == 0:
        raise ValueError("fit needs more than one word and one temperature")

    columns = np.column_stack([1 - scale, scale, thermal * log_ratio, -thermal * log_scale])
    solution, *_ = np.linalg.lstsq(columns, vbe, rcond=None)
    vg, vbe_reference, slope_n, xti_m = (float(value) for value in solution)
    residual = vbe - columns @ solution
    sensor = Sensor(vg=vg, vbe_reference=vbe_reference, slope_n=slope_n, xti_m=xti_m,
                    table=tuple(float(value) for value in table))
    return Fit(sensor=sensor, residual_rms=float(np.sqrt(np.mean(residual ** 2))),
               residual_max=float(np.max(np.abs(residual))), points=int(vbe.size))
