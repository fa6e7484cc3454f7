#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py    macro power-down current, logic cells and analog core
# ------------------------------------------------------------------------------

import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]

import gen_logic_deck                                       # noqa: E402
from model import spice                                     # noqa: E402
from model.bench import figure, main, timed                 # noqa: E402

NETLIST = ROOT / "flow" / "sar_control_routed.v"
THERMO_TOP = ROOT / "spice" / "thermo_top.spice"

# Bench clocks and pins as in clocks.inc and convert.inc
EDGE       = 1e-9
HIGH       = 100e-9
CLOCK_OHMS = 500
CLK1_DELAY = 45e-9
PIN_OHMS   = 1000
TRIM_WORD  = 27

RATES = {"1600k": 625e-9, "160k": 6.25e-6}

# Whole periods let settle and then averaged, at each rate
SETTLE  = {"1600k": 1, "160k": 1}
AVERAGE = {"1600k": 4, "160k": 2}


# ==============================================================================
# Clock schedule
# ==============================================================================
# A stretch is (label, period, periods, running). Every period starts low and
# rises at its middle, as in clocks.inc, so each stretch spans whole periods.

class Schedule:
    def __init__(self, stretches):
        self.stretches = stretches
        self.starts = {}
        time = 0.0
        for label, period, count, _ in stretches:
            self.starts[label] = time
            time += period * count
        self.end = time

    def window(self, label, settle, count):
        """Averaging window of count whole periods after settle periods."""
        for name, period, periods, _ in self.stretches:
            if name == label:
                if settle + count > periods:
                    raise ValueError(f"stretch {label} is too short for its window")
                start = self.starts[label] + settle * period
                return start, start + count * period
        raise ValueError(f"no stretch {label}")

    def pwl(self, vdd, delay=0.0):
        points = [(0.0, 0.0)]
        for label, period, count, running in self.stretches:
            if not running:
                continue
            for index in range(count):
                rise = self.starts[label] + (index + 0.5) * period + delay
                fall = rise + HIGH
                low_end = min(rise + period, self.starts[label] + count * period)
                points += [(rise, 0.0), (rise + EDGE, vdd)]
                points += [(time, vdd) for time in after(rise + EDGE, fall)]
                points += [(fall, vdd), (fall + EDGE, 0.0)]
                points += [(time, 0.0) for time in after(fall + EDGE, low_end)]
        return " ".join(f"{time:.12g} {level:.6g}" for time, level in points)


# Breakpoints after each edge let the time step grow from 1 ns by doubling.
# Without them the solver stepped microseconds on from a point still ringing
# after an edge, and in scratch runs of the logic deck at tt the 160 kHz
# figure came out 3.5% high and the stopped leakage 240 times too high. With
# them one 160 kHz period agreed within 0.1% with a run held to 5 ns steps.
FIRST_STEP = 1e-9


def after(start, end):
    """Breakpoints at doubling distances after an edge, short of the next."""
    times = []
    step = FIRST_STEP
    while start + 2 * step < end - EDGE:
        step *= 2
        times.append(start + step)
    return times


def read_waves(path, names):
    """Columns of a wrdata file with one scale and vector names, by name."""
    if not path.is_file():
        raise spice.SimulationError(f"missing waveforms {path}")
    with path.open() as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header) or data.shape[0] < 2:
        raise spice.SimulationError(f"unreadable waveforms {path}")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in ["time", *names] if name not in columns]
    if missing:
        raise spice.SimulationError(f"{path}: no {', '.join(missing)}")
    return columns


def average(time, values, start, end):
    """Trapezoidal mean over [start, end], the ends interpolated.

    The supply current rings from point to point after each edge. On such
    points .meas avg gave 6% more charge in a 160 kHz period than the
    trapezoidal sum that the solver itself integrates, so the mean is taken
    here.
    """
    # the last point may fall a rounding error short of the stop time
    if time[0] > start or time[-1] < end - 1e-12:
        raise spice.SimulationError(f"the run does not cover {start:.4g} to {end:.4g} s")
    inside = (time > start) & (time < end)
    if np.count_nonzero(inside) < 2:
        raise spice.SimulationError(f"too few points from {start:.4g} to {end:.4g} s")
    points = np.concatenate([[start], time[inside], [end]])
    levels = np.concatenate([[np.interp(start, time, values)], values[inside],
                             [np.interp(end, time, values)]])
    return float(np.sum(np.diff(points) * (levels[1:] + levels[:-1]) / 2) / (end - start))


def hold(lines, pins, vdd):
    for name, level in pins.items():
        lines += [f"v{name} {name}_in 0 {level * vdd:.6g}",
                  f"r{name} {name}_in {name} {PIN_OHMS}"]


# ==============================================================================
# Logic deck
# ==============================================================================
# A reset with CLK running, CLK at both rates with EN low, then CLK stopped
# low. Inside the cells' stacks some nodes move on leakage alone once CLK
# stops, so the leakage is averaged late in a long stopped stretch, which
# costs few time steps.

RESET_PERIODS = 2
STOPPED_LOGIC = 2e-3
LEAKAGE_FROM  = 1e-3

# Largest change of the leakage between the halves of its window
SETTLED = 0.01

# Outputs that the analog core's deck holds, at their power-down levels
OUTPUTS = {"sample": 1, **{f"dac_{bit}": 0 for bit in range(10)}}


def logic_deck(setting, cells):
    """Deck text and the averaging windows by label."""
    ports = {gen_logic_deck.bit_name(bit): node for bit, node in cells.ports}
    held = {"en": 0, "avg_1": 0, "avg_0": 0, "cmp": 0}
    missing = [name for name in ("clk", "rst_n", *held, *OUTPUTS) if name not in ports]
    if missing:
        raise spice.SimulationError(f"sar_control has no port {', '.join(missing)}")
    renamed = [name for name, node in ports.items() if name != node]
    if renamed:
        raise spice.SimulationError(f"ports renamed in the cell deck: {', '.join(renamed)}")

    schedule = Schedule([("reset", RATES["1600k"], RESET_PERIODS, True),
                         ("1600k", RATES["1600k"], SETTLE["1600k"] + AVERAGE["1600k"], True),
                         ("160k", RATES["160k"], SETTLE["160k"] + AVERAGE["160k"], True),
                         ("stopped", STOPPED_LOGIC, 1, False)])
    windows = {label: schedule.window(label, SETTLE[label], AVERAGE[label]) for label in RATES}
    windows["stopped"] = (schedule.starts["stopped"] + LEAKAGE_FROM, schedule.end)
    release = schedule.starts["1600k"]
    vdd = setting.vdd

    lines = ["sar_control cells in power-down",
             f".include {setting.header}",
             ".include sar_control_cells.spice",
             ".option klu",
             "",
             "vlogic vpwr 0 {vdd}",
             f"vclk clk_in 0 pwl({schedule.pwl(vdd)})",
             f"rclk clk_in clk {CLOCK_OHMS}",
             f"vrst_n rst_n_in 0 pwl(0 0 {release:.12g} 0 {release + EDGE:.12g} {vdd:.6g})",
             f"rrst_n rst_n_in rst_n {PIN_OHMS}"]
    hold(lines, held, vdd)
    lines += [f"xlogic vpwr 0 {' '.join(ports.values())} sar_control",
              "",
              ".control",
              "save i(vlogic) " + " ".join(f"v({ports[name]})" for name in OUTPUTS),
              f"tran 1u {schedule.end:.12g} 0 20u",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata logic_waves.txt i(vlogic) " + " ".join(f"v({ports[name]})" for name in OUTPUTS),
              "rusage all",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", windows


# ==============================================================================
# Analog core deck
# ==============================================================================
# The transient starts at the power-down operating point, so vbe and the DAC
# are at their static state and VREF carries its static current, not the
# tail left by a conversion. The SAR-side pins hold the logic's power-down
# state (sample high, bits low). CLK and CLK1 stop, then run at both rates.

STOPPED_ANALOG = 20e-6
STOPPED_FROM   = 5e-6


def analog_deck(setting):
    """Deck text and the averaging windows by label."""
    schedule = Schedule([("stopped", STOPPED_ANALOG, 1, False),
                         ("1600k", RATES["1600k"], SETTLE["1600k"] + AVERAGE["1600k"], True),
                         ("160k", RATES["160k"], SETTLE["160k"] + AVERAGE["160k"], True)])
    windows = {"stopped": (STOPPED_FROM, STOPPED_ANALOG)}
    windows.update({label: schedule.window(label, SETTLE[label], AVERAGE[label]) for label in RATES})
    vdd = setting.vdd

    held = {"en": 0, "tm": 0, "sample": 1}
    held.update({f"d{bit}": 0 for bit in range(10)})
    held.update({f"trim{bit}": (TRIM_WORD >> bit) & 1 for bit in range(6)})

    lines = ["thermo_top in power-down",
             f".include {setting.header}",
             f".include {setting.netlist}",
             spice.expand(THERMO_TOP),
             "",
             "vsupply vdd_in 0 {vdd}",
             "rsupply vdd_in vdd 1",
             "vref_src vref_in 0 {vref}",
             "rref vref_in vref 100",
             "vforce vforce_in 0 {0.5 * vref}",
             f"rforce vforce_in vforce {PIN_OHMS}"]
    hold(lines, held, vdd)
    lines += [f"vclk clk_in 0 pwl({schedule.pwl(vdd)})",
              f"rclk clk_in clk {CLOCK_OHMS}",
              f"vclk1 clk1_in 0 pwl({schedule.pwl(vdd, CLK1_DELAY)})",
              f"rclk1 clk1_in clk1 {CLOCK_OHMS}",
              "xdut vdd 0 en vref vforce tm trim0 trim1 trim2 trim3 trim4 trim5 clk clk1 sample",
              "+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 cmp thermo_top",
              "",
              # The comparator's output latch holds its last decision in
              # power-down. A symmetric schematic would leave it at its
              # metastable point in the operating point, drawing tens of uA,
              # so it starts from the decision 0, which the logic deck holds.
              ".nodeset v(cmp)=0",
              "",
              ".control",
              "save i(vsupply) i(vref_src) v(xdut.vbe)",
              f"tran 1u {schedule.end:.12g} 0 5u",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata analog_waves.txt i(vsupply) i(vref_src) v(xdut.vbe)",
              "rusage all",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", windows


# ==============================================================================
# Bench
# ==============================================================================

LABELS = ("stopped", "160k", "1600k")


def check_logic(setting, waves, stopped):
    """Outputs at the levels that the analog deck holds, and leakage settled."""
    wrong = [name for name, level in OUTPUTS.items()
             if abs(waves[f"v({name})"][-1] - level * setting.vdd) > 0.1 * setting.vdd]
    if wrong:
        raise spice.SimulationError(f"outputs not at their power-down levels: {', '.join(wrong)}")
    middle = (stopped[0] + stopped[1]) / 2
    first = average(waves["time"], waves["i(vlogic)"], stopped[0], middle)
    second = average(waves["time"], waves["i(vlogic)"], middle, stopped[1])
    if abs(first - second) > SETTLED * abs(second):
        raise spice.SimulationError(f"the logic's leakage still moves: {-first * 1e9:.4g} nA, "
                                    f"then {-second * 1e9:.4g} nA")


def body(setting):
    if not NETLIST.is_file():
        raise spice.SimulationError(f"missing routed netlist {NETLIST.relative_to(ROOT)}")
    with timed("cell deck"):
        try:
            cells = gen_logic_deck.generate(NETLIST.read_text(), "sar_control",
                                            source=str(NETLIST.relative_to(ROOT)))
        except gen_logic_deck.NetlistError as error:
            raise spice.SimulationError(f"cell deck: {error}") from None
        (setting.folder / "sar_control_cells.spice").write_text(cells.text)

    # Currents are drawn from each source, so into the circuit, in nA. VREF's
    # is positive into the pin.
    figures = {}
    with timed("logic"):
        deck, windows = logic_deck(setting, cells)
        spice.execute(setting.folder, "logic", deck)
        waves = read_waves(setting.folder / "logic_waves.txt",
                           ["i(vlogic)"] + [f"v({name})" for name in OUTPUTS])
        for label in LABELS:
            figures[f"logic_{label}_na"] = -1e9 * average(waves["time"], waves["i(vlogic)"],
                                                          *windows[label])
        check_logic(setting, waves, windows["stopped"])
    with timed("analog core"):
        deck, windows = analog_deck(setting)
        spice.execute(setting.folder, "analog", deck)
        waves = read_waves(setting.folder / "analog_waves.txt",
                           ["i(vsupply)", "i(vref_src)", "v(xdut.vbe)"])
        for label in LABELS:
            figures[f"analog_{label}_na"] = -1e9 * average(waves["time"], waves["i(vsupply)"],
                                                           *windows[label])
            figures[f"vref_{label}_na"] = -1e9 * average(waves["time"], waves["i(vref_src)"],
                                                         *windows[label])
        vbe = waves["v(xdut.vbe)"]

    for name, value in figures.items():
        figure(name, value)
    figure("vref_static_na", figures["vref_stopped_na"])
    figure("vbe_start_mv", 1e3 * vbe[0])
    figure("vbe_end_mv", 1e3 * vbe[-1])

    # VREF's current counts by its magnitude, since either sign is drawn from
    # the reference.
    for label in LABELS:
        total = (figures[f"analog_{label}_na"] + figures[f"logic_{label}_na"]
                 + abs(figures[f"vref_{label}_na"]))
        figure(f"macro_pd_{label}_na", total)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu: {usage.ru_utime + usage.ru_stime:.1f} s", file=sys.stderr, flush=True)


if __name__ == "__main__":
    sys.exit(main(body))
