#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_datasheet.py    datasheet plots from a sign-off run
# ------------------------------------------------------------------------------

import argparse
import csv
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from trim.codemap import load_map  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_TEMP = {"tt": 27.0, "ss_cold": 0.0, "ff_hot": 70.0}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
FIGURE_SIZE = (5.0, 3.2)
BIN_C = 2.0
DPI = 100


class PlotError(RuntimeError):
    """A run folder or figure that the plots need is missing or garbled."""


def figure(log, name):
    """The number printed as `name = number` in a run log."""
    match = re.search(rf"^{name} = (\S+)$", log.read_text(), re.MULTILINE)
    if not match:
        raise PlotError(f"{log}: no figure {name}")
    return float(match.group(1))


def run_folders(spec, bench, pattern):
    folders = sorted(path for path in (spec / bench).glob(pattern) if path.is_dir())
    if not folders:
        raise PlotError(f"no run folder {spec / bench / pattern}")
    return folders


def save(plot, path):
    plot.tight_layout()
    plot.savefig(path, dpi=DPI)
    pyplot.close(plot)
    print(f"wrote {path}")


# ==============================================================================
# VBE and code against temperature
# ==============================================================================

def plot_vbe(spec, out):
    code_map = load_map()
    plot, axis = pyplot.subplots(figsize=FIGURE_SIZE)
    axis.plot(code_map.temps_c, code_map.values_lsb * code_map.vlsb * 1000, color="black",
              label="VBE, tt 1.8 V (map)")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VBE (mV)")

    codes = axis.twinx()
    for corner in CORNERS:
        temps, values = [], []
        for folder in run_folders(spec, "sensor_convert", f"{corner}*"):
            match = re.fullmatch(rf"{corner}(?:_temp_(-?[0-9.]+))?", folder.name)
            if not match:
                continue
            temp = float(match.group(1)) if match.group(1) else CORNER_TEMP[corner]
            temps.append(temp)
            values.append(figure(folder / "run.log", "code"))
        if not temps:
            raise PlotError(f"no sensor_convert run at {corner}")
        codes.plot(temps, values, "o", color=COLOURS[corner], label=f"code, {corner}")
    codes.set_ylabel("code (whole circuit)")
    low, high = axis.get_ylim()
    codes.set_ylim(low / (code_map.vlsb * 1000), high / (code_map.vlsb * 1000))

    lines = axis.get_legend_handles_labels()
    points = codes.get_legend_handles_labels()
    axis.legend(lines[0] + points[0], lines[1] + points[1], fontsize=7, loc="upper right")
    axis.grid(alpha=0.3)
    save(plot, out / "vbe_code.png")


# ==============================================================================
# Trim range
# ==============================================================================

def read_curve(path):
    if not path.is_file():
        raise PlotError(f"missing {path}")
    words, ratios = [], []
    for line in path.read_text().splitlines()[1:]:
        fields = line.split()
        if len(fields) != 3:
            raise PlotError(f"{path}: garbled line {line!r}")
        words.append(float(fields[0]))
        ratios.append(float(fields[1]))
    if len(words) != 64:
        raise PlotError(f"{path}: {len(words)} words where 64 were expected")
    return words, ratios


def plot_trim(spec, out):
    plot, axis = pyplot.subplots(figsize=FIGURE_SIZE)
    for corner in CORNERS:
        words, ratios = read_curve(spec / "trim_range" / corner / "trim_curve.txt")
        axis.plot(words, ratios, ".-", markersize=3, color=COLOURS[corner], label=corner)
    axis.axhline(0.72, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(1.38, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("trim word")
    axis.set_ylabel("I(word) / I(27)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(plot, out / "trim_range.png")


# ==============================================================================
# Temperature error after trim
# ==============================================================================

def read_error_curve(path):
    """Curves of the error against temperature, keyed by frames and supply."""
    if not path.is_file():
        raise PlotError(f"missing {path}")
    with path.open() as stream:
        rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    if not rows or set(rows[0]) != {"temp_c", "vdd", "frames", "error_c"}:
        raise PlotError(f"{path}: expected columns temp_c, vdd, frames, error_c")
    curves = {}
    for row in rows:
        key = (int(row["frames"]), float(row["vdd"]))
        curves.setdefault(key, ([], []))
        curves[key][0].append(float(row["temp_c"]))
        curves[key][1].append(float(row["error_c"]))
    return curves


def plot_error(spec, out):
    """Band of the error over every sample and supply, in 2 C bins, for one
    conversion and for the mean of 16.

    The floor of the converter makes a single conversion's curve a sawtooth of
    about half an LSB, so the band of each bin is drawn rather than the curves.
    Noise is left out of both.
    """
    plot, axes = pyplot.subplots(1, 2, figsize=(2 * FIGURE_SIZE[0], FIGURE_SIZE[1]), sharey=True)
    for axis, frames in zip(axes, (1, 16)):
        for corner in CORNERS:
            folders = run_folders(spec, "model_trim", f"{corner}_sample_*")
            lows, highs = {}, {}
            for folder in folders:
                curves = read_error_curve(folder / "error_curve.csv")
                for (count, _), (temps, errors) in curves.items():
                    if count != frames:
                        continue
                    for temp, error in zip(temps, errors):
                        key = min(int(temp // BIN_C), int(70 // BIN_C) - 1)
                        lows[key] = min(lows.get(key, error), error)
                        highs[key] = max(highs.get(key, error), error)
            if not lows:
                raise PlotError(f"no {frames}-frame curve in the {corner} samples")
            keys = sorted(lows)
            centres = [(key + 0.5) * BIN_C for key in keys]
            axis.fill_between(centres, [lows[key] for key in keys], [highs[key] for key in keys],
                              color=COLOURS[corner], alpha=0.3, linewidth=0,
                              label=f"{corner}, {len(folders)} samples")
            axis.plot(centres, [highs[key] for key in keys], color=COLOURS[corner], linewidth=0.8)
            axis.plot(centres, [lows[key] for key in keys], color=COLOURS[corner], linewidth=0.8)
        limit = 2.5 if frames == 1 else 1.0
        axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
        axis.axhline(-limit, color="grey", linestyle="--", linewidth=0.8)
        axis.set_xlabel("temperature (C)")
        axis.set_title("one conversion" if frames == 1 else f"mean of {frames} frames",
                       fontsize=9)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("error after trim, noise left out (C)")
    axes[1].legend(fontsize=7, loc="lower right")
    save(plot, out / "temperature_error.png")


# ==============================================================================
# Comparator offset
# ==============================================================================

def plot_offset(spec, out):
    offsets = [figure(folder / "run.log", "offset_mv")
               for folder in run_folders(spec, "comp_offset", "tt_sample_*")]
    plot, axis = pyplot.subplots(figsize=FIGURE_SIZE)
    axis.hist(offsets, bins=12, color="tab:blue", edgecolor="black", linewidth=0.5)
    axis.set_xlabel("offset at 27 C (mV)")
    axis.set_ylabel(f"samples of {len(offsets)}")
    axis.grid(alpha=0.3)
    save(plot, out / "comparator_offset.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=pathlib.Path, help="folder of a signoff run of signoff/sensor.toml")
    parser.add_argument("out", type=pathlib.Path)
    arguments = parser.parse_args()

    spec = arguments.run / "spec"
    if not spec.is_dir():
        raise SystemExit(f"no sign-off run in {arguments.run}")
    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        plot_vbe(spec, arguments.out)
        plot_trim(spec, arguments.out)
        plot_error(spec, arguments.out)
        plot_offset(spec, arguments.out)
    except PlotError as error:
        raise SystemExit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main()
