# ------------------------------------------------------------------------------
# test_trim_monotonic.py    known answers of the trim monotonicity count
# ------------------------------------------------------------------------------

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
FRAGMENT = ROOT / "benches" / "trim_monotonic.inc"
FIGURE = re.compile(r"^steps_not_rising = (\S+)$", re.MULTILINE)
UNIT_NA = 22.2


def binary_units(weights):
    """Mirror units on at each word, 63 always-on units plus the legs."""
    return [63 + sum(w for bit, w in enumerate(weights) if word >> bit & 1)
            for word in range(64)]


def run(tmp_path, currents):
    """Run the fragment on a current vector in plain ngspice."""
    lines = ["trim_monotonic known answer", "v1 a 0 1", "r1 a 0 1k", ".control", "op"]
    lines.append(f"let ipnp = vector({len(currents)})")
    for word, current in enumerate(currents):
        lines.append(f"let ipnp[{word}] = {current!r}")
    lines += [f".include {FRAGMENT}", ".endc", ".end"]
    deck = tmp_path / "case.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True)
    return result.returncode, FIGURE.findall(result.stdout)


def count(tmp_path, currents):
    code, figures = run(tmp_path, currents)
    assert code == 0 and len(figures) == 1
    return float(figures[0])


def nanoamps(units):
    return [unit * UNIT_NA * 1e-9 for unit in units]


def test_binary_legs_rise_at_every_word(tmp_path):
    assert count(tmp_path, nanoamps(binary_units([1, 2, 4, 8, 16, 32]))) == 0


def test_swapped_top_legs_fall_once(tmp_path):
    # word 31 has 47 units on and word 32 has 16
    assert count(tmp_path, nanoamps(binary_units([1, 2, 4, 8, 32, 16]))) == 1


def test_dead_leg_gives_flat_steps(tmp_path):
    # the 1-unit leg never conducts, so every even word equals the odd one above
    assert count(tmp_path, nanoamps(binary_units([0, 2, 4, 8, 16, 32]))) == 32


def test_falling_and_flat_steps_both_count(tmp_path):
    # words 10 and 11 swapped fall once, word 40 held at word 39 is flat once
    units = binary_units([1, 2, 4, 8, 16, 32])
    units[10], units[11] = units[11], units[10]
    units[40] = units[39]
    assert count(tmp_path, nanoamps(units)) == 2


def test_step_order_matters(tmp_path):
    rising = nanoamps(range(100, 164))
    assert count(tmp_path, rising) == 0
    assert count(tmp_path, rising[::-1]) == 63


@pytest.mark.parametrize("currents", [
    [],
    nanoamps(range(100, 163)),
    nanoamps(range(100, 165)),
    nanoamps([0] + list(range(101, 164))),
    nanoamps(list(range(100, 163)) + [-5]),
])
def test_unreadable_vectors_fail(tmp_path, currents):
    code, figures = run(tmp_path, currents)
    assert code != 0 and figures == []
