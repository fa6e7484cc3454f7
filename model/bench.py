# ------------------------------------------------------------------------------
# bench.py    shared start, timing and figure printing of the benches
# ------------------------------------------------------------------------------

import contextlib
import math
import sys
import time

from . import spice


@contextlib.contextmanager
def timed(label):
    start = time.monotonic()
    yield
    print(f"{label}: {time.monotonic() - start:.1f} s", file=sys.stderr, flush=True)


def figure(name, value):
    """Print one figure as name = number; a figure that is no finite number stops the bench."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"figure {name} is not a finite number: {value!r}")
    text = str(value) if isinstance(value, int) else f"{value:.6g}"
    print(f"{name} = {text}", flush=True)


def main(body):
    """Run a bench body; any failure prints its cause and exits with 1."""
    try:
        setting = spice.Setting.from_environment()
        with timed("bench"):
            body(setting)
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0
