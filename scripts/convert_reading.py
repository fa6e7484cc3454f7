#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# convert_reading.py    temperature of one typical conversion
# ------------------------------------------------------------------------------

import argparse
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from trim.codemap import MapError, load_map  # noqa: E402

MID_SCALE = 512
CODES = 1024


class ReadingError(ValueError):
    """A run log that lacks a figure, or holds a garbled one."""


def figure(path, name):
    """The one number that a run log prints under name, by print or meas."""
    path = pathlib.Path(path)
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise ReadingError(f"{path}: no such run log") from None
    except OSError as error:
        raise ReadingError(f"{path}: unreadable ({error})") from None

    fields = re.findall(rf"^{re.escape(name)}[ \t]*=[ \t]*(\S*)", text, re.MULTILINE)
    if not fields:
        raise ReadingError(f"{path}: no figure {name}")
    values = []
    for field in fields:
        try:
            values.append(float(field))
        except ValueError:
            raise ReadingError(f"{path}: {name} is garbled: '{field}'") from None
        if not math.isfinite(values[-1]):
            raise ReadingError(f"{path}: {name} is not a finite number: '{field}'")
    if len(set(values)) > 1:
        raise ReadingError(f"{path}: {name} is printed {len(values)} times with different values")
    return values[0]


def code_figure(path):
    code = figure(path, "code")
    if code != int(code) or not 0 <= code < CODES:
        raise ReadingError(f"{path}: code {code:g} is no converter code")
    return int(code)


def run_log(out_folder, bench):
    """run.log of the single run that signoff sim made of bench in out_folder."""
    logs = sorted(pathlib.Path(out_folder).glob(f"spec/{bench}/*/run.log"))
    if len(logs) != 1:
        raise ReadingError(f"{out_folder}: {len(logs)} runs of {bench}, one expected")
    return logs[0]


def reading(sensor_log, testmode_log, code_map):
    """Figures of one sensor conversion, corrected by a test-mode conversion of VREF/2."""
    vin = figure(testmode_log, "vin_level")
    vref = figure(testmode_log, "vref_level")
    if abs(vin - vref / 2) > 1e-6 * vref:
        raise ReadingError(f"{testmode_log}: input {vin:g} V is not half of VREF {vref:g} V")

    vbe = figure(sensor_log, "vbe_v")
    code = code_figure(sensor_log)
    offset = code_figure(testmode_log) + 0.5 - MID_SCALE
    return {
        "vbe_v": vbe,
        "code": code,
        "offset_lsb": offset,
        "temperature_c": code_map.temperature(code + 0.5 - offset),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Temperature of one typical conversion")
    parser.add_argument("sensor", help="signoff sim output folder of one sensor_convert run")
    parser.add_argument("testmode", help="signoff sim output folder of one adc_testmode run")
    parser.add_argument("--map", help="code map, trim/vbe_map.csv if not given")
    args = parser.parse_args(argv)

    try:
        code_map = load_map(args.map)
        figures = reading(run_log(args.sensor, "sensor_convert"),
                          run_log(args.testmode, "adc_testmode"), code_map)
    except (ReadingError, MapError) as error:
        print(f"convert_reading: {error}", file=sys.stderr)
        return 1

    print(f"vbe_v = {figures['vbe_v']:.6f}")
    print(f"code = {figures['code']}")
    print(f"offset_lsb = {figures['offset_lsb']:g}")
    print(f"temperature_c = {figures['temperature_c']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
