# ------------------------------------------------------------------------------
# circuit.py    whole-circuit readings for the trim benches
# ------------------------------------------------------------------------------

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]

import spice_run
from trim.codefile import write_codes, write_sums

# frame timing of convert.inc and clocks.inc
START_US = 20
FRAME_US = 100

# Frames that the SAR control converts after reset without a done. The
# enable synchroniser takes the first two falls of clk, so done of the n-th
# frame falls at 15.7 + 100 n us, and the transient ends 4.3 us later.
DROPPED_FRAMES = 1

# reported frames of a trim reading, the first after the change and two settled
READING_FRAMES = 3

BITS = 10
PROBES = ["v(vdd)", "v(done)"] + [f"v(code{bit})" for bit in range(BITS)]


def deck(corner, tm, word, frames, devices=None, probes=()):
    """One transient that reports frames conversions, as convert.inc wires the tester."""
    names = " ".join([*PROBES, *probes])
    lines = ["dufay-thermo whole-circuit reading"]
    lines += corner.includes()
    lines += [
        f".param tm = {tm}",
        ".param vin_frac = 0.5",
        ".param clk1_delay = 45n",
        ".param ten = 0",
    ]
    lines += spice_run.fixture("convert.inc", {"trim_word": word}, devices)
    lines += [
        ".control",
        "set wr_singlescale",
        f"save {names}",
        f"tran 100n {START_US + (frames + DROPPED_FRAMES) * FRAME_US}u",
        f"wrdata waves.txt {names}",
        ".endc",
        ".end",
    ]
    return lines


def waves(folder, probes=()):
    """Rows of time and every probe."""
    return spice_run.read_columns(pathlib.Path(folder) / "waves.txt", 1 + len(PROBES) + len(probes))


def falling_edges(rows, column):
    """Times at which a probe falls through half the supply, with the row before each."""
    edges = []
    for index, (before, after) in enumerate(zip(rows, rows[1:])):
        half = after[1] / 2
        if before[column] >= half > after[column]:
            share = (before[column] - half) / (before[column] - after[column])
            edges.append((before[0] + share * (after[0] - before[0]), index, share))
    return edges


def done_codes(rows):
    """The code held at every falling edge of done."""
    codes = []
    for time, index, share in falling_edges(rows, 2):
        before, after = rows[index], rows[index + 1]
        half = after[1] / 2
        levels = [b + share * (a - b) for b, a in zip(before[3:3 + BITS], after[3:3 + BITS])]
        codes.append(sum(1 << bit for bit, level in enumerate(levels) if level > half))
    return codes


class CircuitTester:
    """Tester of the whole circuit, a new transient for every reading.

    Each frame on the transistors took about 35 s to simulate in make trim at
    tt, so a SUM of 64 simulated frames is out of reach. The transistors are
    noiseless, so from its second reported frame a settled reading repeats
    its code. Each reading converts three reported frames, and a second and
    third code that differ are an error. The sum file holds what the SAR
    control's accumulator would give: the first sum is the first code plus
    (N - 1) times the second, and every later sum is N times the second code.
    The three codes are kept beside it in a code file.
    """

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = pathlib.Path(folder)
        self.count = 0

    def read(self, tm, word, frames, sums):
        self.count += 1
        name = f"reading{self.count:02d}_tm{tm}_word{word:02d}"
        run_folder = self.corner.folder / name
        spice_run.run(deck(self.corner, tm, word, READING_FRAMES), "reading", run_folder)
        codes = done_codes(waves(run_folder))
        if len(codes) != READING_FRAMES:
            raise spice_run.SpiceError(f"{run_folder}: {len(codes)} frames done, "
                                       f"{READING_FRAMES} expected")
        write_codes(self.folder / f"{name}.codes", tm, word, codes)
        print(f"{name}: codes {' '.join(map(str, codes))}", flush=True)
        first, settled, check = codes
        if check != settled:
            raise spice_run.SpiceError(f"{run_folder}: codes {settled} and {check} of a "
                                       f"noiseless reading differ, so it has not settled")

        totals = [first + (frames - 1) * settled] + [frames * settled] * (sums - 1)
        path = self.folder / f"{name}.sums"
        write_sums(path, tm, word, frames, totals)
        return path
