# ------------------------------------------------------------------------------
# blocks.py    block runs that give the model its parameters
# ------------------------------------------------------------------------------

import dataclasses
import re

import numpy as np

from . import sensor, spice
from .converter import BITS, CODES, Noise, trial_levels

SENSOR_TEMPS = (0, 70, 10)
SENSOR_WORDS = (0, sensor.DEFAULT_WORD, sensor.WORDS - 1)
OFFSET_TEMPS = (30, 0, 70)

# The base units alone and each trim leg alone. The other words' currents are
# their sums, which the words of SENSOR_WORDS check.
LEG_BITS = 6
LEG_WORDS = (0,) + tuple(1 << bit for bit in range(LEG_BITS))
TABLE_WORDS = tuple(sorted(set(LEG_WORDS + SENSOR_WORDS)))

# A sum that misses a simulated word by more than this is no sum of legs.
SUPERPOSITION_LIMIT = 1e-4


NOISE_TEMPS = (0, 70)


@dataclasses.dataclass(frozen=True)
class Search:
    """Offset search windows, mV either side of the centre, and their steps.

    The first search (tester's supply, soak) is centred on zero, and every
    other search about its result.
    """

    window_mv: float
    steps_wide: int
    near_mv: float
    steps_near: int
    supply_mv: float
    steps_supply: int


# The mismatch sigma of the offset is about 4.3 mV, so a search under
# mismatch spans 24 mV either side. Without mismatch the offset stays within
# 2 mV at every corner. Temperature and code move it by less than 0.6 mV. The
# supply range moves it by 0.03 mV without mismatch and by about 5% of the
# offset with it. Every search ends within 0.031 mV.
SEARCH_MISMATCH = Search(window_mv=24, steps_wide=11, near_mv=2, steps_near=7,
                         supply_mv=1, steps_supply=6)
SEARCH_CORNER = Search(window_mv=4, steps_wide=8, near_mv=1, steps_near=6,
                       supply_mv=0.5, steps_supply=5)

POINT = re.compile(r"^(vbe|ipnp)\[([-\d.e+]+),([-\d.e+]+),(\d+)\]$")
OFFSET_POINT = re.compile(r"^input_offset_mv\[([-\d.e+]+),([-\d.e+]+),(\d+)\]$")


def supply_key(volts):
    return f"{volts:.3f}"


# ==============================================================================
# Sensor DC
# ==============================================================================

@dataclasses.dataclass(frozen=True)
class SensorRun:
    supply: float
    temps_c: np.ndarray
    words: np.ndarray
    vbe: np.ndarray
    table: np.ndarray        # emitter current at each word, Tr
    superposition: float     # largest relative miss of the summed table

    def fit(self):
        return sensor.fit(self.temps_c, self.words, self.vbe, self.table)


def sensor_points(figures, supplies):
    """SensorRun of each supply from the printed vbe[...] and ipnp[...] points."""
    points = {supply_key(supply): {} for supply in supplies}
    currents = {supply_key(supply): {} for supply in supplies}
    for name, value in figures.items():
        match = POINT.match(name)
        if not match:
            continue
        kind, supply, temp, word = match.groups()
        key = supply_key(float(supply))
        if key not in points:
            raise spice.SimulationError(f"sensor_dc: point at an unasked supply: {name}")
        if kind == "vbe":
            points[key][(float(temp), int(word))] = value
        else:
            if abs(float(temp) - (sensor.T_REFERENCE - sensor.ZERO_C)) > 1e-6:
                raise spice.SimulationError(f"sensor_dc: current away from Tr: {name}")
            currents[key][int(word)] = value

    runs = {}
    for supply in supplies:
        key = supply_key(supply)
        if sorted(currents[key]) != list(TABLE_WORDS):
            raise spice.SimulationError(f"sensor_dc: trim table at {key} V lacks words")
        table, superposition = leg_sum(currents[key])
        if superposition > SUPERPOSITION_LIMIT:
            raise spice.SimulationError(
                f"sensor_dc: legs do not add at {key} V, {superposition * 1e6:.1f} ppm")
        expected = len(sensor_temps()) * len(SENSOR_WORDS) + len(TABLE_WORDS)
        expected -= len(SENSOR_WORDS) if 30 in sensor_temps() else 0
        if len(points[key]) != expected:
            raise spice.SimulationError(
                f"sensor_dc: {len(points[key])} VBE points at {key} V, expected {expected}")
        pairs = sorted(points[key])
        runs[supply] = SensorRun(
            supply=supply,
            temps_c=np.array([temp for temp, _ in pairs]),
            words=np.array([word for _, word in pairs]),
            vbe=np.array([points[key][pair] for pair in pairs]),
            table=table, superposition=superposition)
    return runs


def leg_sum(currents):
    """Current of every word as the base units plus its legs, and the largest
    relative miss against the words simulated whole."""
    base = currents[0]
    legs = [currents[1 << bit] - base for bit in range(LEG_BITS)]
    table = np.array([base + sum(legs[bit] for bit in range(LEG_BITS) if word >> bit & 1)
                      for word in range(sensor.WORDS)])
    miss = max(abs(table[word] / current - 1) for word, current in currents.items())
    return table, float(miss)


def sensor_temps():
    start, stop, step = SENSOR_TEMPS
    return tuple(range(start, stop + 1, step))


def sensor_dc(setting, supplies):
    """DC runs of reference and pnp_sensor at every supply, in one deck."""
    start, stop, step = SENSOR_TEMPS
    values = dict(spice.standard_values(setting),
                  SUPPLIES=" ".join(f"{supply:g}" for supply in supplies),
                  TEMP_REFERENCE=f"{sensor.T_REFERENCE - sensor.ZERO_C:g}",
                  WORDS=" ".join(str(word) for word in SENSOR_WORDS),
                  TABLE_WORDS=" ".join(str(word) for word in TABLE_WORDS),
                  TEMP_START=start, TEMP_STOP=stop, TEMP_STEP=step)
    figures = spice.run(setting, "sensor_dc", spice.render("sensor_dc.sp", values))
    return sensor_points(figures, supplies)


# ==============================================================================
# Comparator in the converter
# ==============================================================================

@dataclasses.dataclass(frozen=True)
class OffsetSearch:
    supply: float            # V
    temp_c: float
    code: int                # DAC code held through the decision
    centre: int              # index of the search whose result centres this one, or -1
    window_mv: float
    steps: int


def search_plan(tester_supply, supplies, codes, search, testmode_code=None):
    """Searches at every supply and temperature of codes[(supply, temp)].

    The tester's supply comes first, at the soak temperature and then the
    others; the test-mode code, when given, is searched at the soak and the
    tester's supply. The other supplies are searched at the soak alone,
    because the supply's move of the offset changes little with temperature
    (by at most 0.006 mV at tt without mismatch).
    """
    temps = sorted({temp for _, temp in codes}, key=lambda temp: (temp != OFFSET_TEMPS[0], temp))
    plan = [OffsetSearch(tester_supply, temps[0], codes[(tester_supply, temps[0])], -1,
                         search.window_mv, search.steps_wide)]
    for temp in temps[1:]:
        plan.append(OffsetSearch(tester_supply, temp, codes[(tester_supply, temp)], 0,
                                 search.near_mv, search.steps_near))
    if testmode_code is not None:
        plan.append(OffsetSearch(tester_supply, temps[0], testmode_code, 0,
                                 search.near_mv, search.steps_near))
    for supply in supplies:
        if supply != tester_supply:
            plan.append(OffsetSearch(supply, temps[0], codes[(supply, temps[0])], 0,
                                     search.supply_mv, search.steps_supply))
    return plan


def search_offsets(setting, plan):
    """vshift at which cmp turns high, V, for each search of the plan in order.

    vshift is the input less code x VLSB, so it holds Vos/k and the DAC's own
    error at the code.
    """
    for item in plan:
        if not 1 <= item.code <= 1022:
            raise spice.SimulationError(f"converter_offset: code {item.code} off the DAC's range")

    def column(values):
        return " ".join(values)

    values = dict(spice.standard_values(setting),
                  SUPPLIES=column(f"{item.supply:g}" for item in plan),
                  TEMPS=column(f"{item.temp_c:g}" for item in plan),
                  CODES=column(str(int(item.code)) for item in plan),
                  CENTRES=column(str(item.centre) for item in plan),
                  WINDOWS_MV=column(f"{item.window_mv:g}" for item in plan),
                  STEPS=column(str(item.steps) for item in plan))
    figures = spice.run(setting, "converter_offset", spice.render("converter_offset.sp", values))

    found = {}
    for name, value in figures.items():
        match = OFFSET_POINT.match(name)
        if match:
            supply, temp, code = match.groups()
            found[(supply_key(float(supply)), float(temp), int(code))] = value / 1000
    keys = [(supply_key(item.supply), float(item.temp_c), int(item.code)) for item in plan]
    missing = [key for key in keys if key not in found]
    if missing:
        raise spice.SimulationError(f"converter_offset: no offset at {missing}")
    return [found[key] for key in keys]


@dataclasses.dataclass(frozen=True)
class OffsetPoint:
    supply: float
    temp_c: float
    code: int
    vshift: float            # V, as searched
    offset: float            # V, Vos at the comparator, the DAC's error at the code taken off


def offset_points(setting, plan, dac):
    """Comparator offset at each search, from the DAC's weights and k.

    At the search's crossing the input less Vos/k equals the trial level of
    the code, the sum of its bits' weights times VREF, so Vos/k is vshift
    plus VREF (code/1024 - trial level).
    """
    shifts = search_offsets(setting, plan)
    trials = trial_levels(dac.weights)
    points = []
    for item, vshift in zip(plan, shifts):
        referred = vshift + setting.vref * (item.code / CODES - trials[int(item.code)])
        points.append(OffsetPoint(supply=item.supply, temp_c=item.temp_c, code=int(item.code),
                                  vshift=vshift, offset=referred * dac.attenuation))
    return points


# ==============================================================================
# DAC bit weights
# ==============================================================================

@dataclasses.dataclass(frozen=True)
class DacRun:
    steps: tuple             # top-plate step over bottom-plate step of each bit, k w_i
    attenuation: float       # k = Ctot/(Ctot + Cp)
    weights: tuple           # w_i = C_i/Ctot, bit 0 first


def dac_weights_from_steps(steps):
    """k and the bit weights from the bits' steps.

    The ten bits hold every unit but the dummy, whose nominal share 1/1024
    closes the sum; its own mismatch moves k by about 2 ppm.
    """
    steps = tuple(float(step) for step in steps)
    if len(steps) != BITS or min(steps) <= 0:
        raise spice.SimulationError(f"dac_weights: steps {steps} are no bit weights")
    attenuation = sum(steps) / (1 - 1 / CODES)
    return DacRun(steps=steps, attenuation=attenuation,
                  weights=tuple(step / attenuation for step in steps))


def dac_weights(setting):
    """Bit weights and k from small-signal runs of DAC and comparator."""
    values = dict(spice.standard_values(setting), VDD=f"{setting.vdd:g}")
    names = [f"dac_step[{bit}]" for bit in range(BITS)]
    figures = spice.run(setting, "dac_weights", spice.render("dac_weights.sp", values),
                        expect=names)
    run = dac_weights_from_steps([figures[name] for name in names])
    if not 0.9 < run.attenuation <= 1.0:
        raise spice.SimulationError(f"dac_weights: k = {run.attenuation} is no top-plate ratio")
    return run


def comparator_noise(setting, temp_c):
    """Input-referred noise sigma in V at temp_c, the estimate of the comparator's noise deck."""
    values = dict(spice.standard_values(setting), TEMP=f"{temp_c:g}")
    figures = spice.run(setting, f"comp_noise_{temp_c:g}c",
                        spice.render("comp_noise.sp", values), expect=("noise_mv",))
    sigma = figures["noise_mv"] / 1000
    if not 0 < sigma < 0.01:
        raise spice.SimulationError(f"comp_noise: {figures['noise_mv']} mV is no noise estimate")
    return sigma


def noise(setting):
    return Noise(temps_c=NOISE_TEMPS,
                 sigmas=tuple(comparator_noise(setting, temp) for temp in NOISE_TEMPS))


# ==============================================================================
# Whole circuit
# ==============================================================================

@dataclasses.dataclass(frozen=True)
class Conversion:
    temp_c: float
    code: int
    vbe: float               # V, held at the end of sampling


def conversion(setting, temp_c):
    """One sensor frame of the whole circuit, TM low, word 27."""
    name = f"sensor_convert_{temp_c:g}c"
    figures = spice.run(setting, name,
                        spice.render("sensor_convert.sp",
                                     dict(spice.standard_values(setting), TEMP=f"{temp_c:g}")),
                        expect=("code", "vbe_v"))
    code = figures["code"]
    if code != int(code) or not 0 <= code <= 1023:
        raise spice.SimulationError(f"{name}: code {code} is no converter code")
    return Conversion(temp_c=temp_c, code=int(code), vbe=figures["vbe_v"])
