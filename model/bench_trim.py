# ------------------------------------------------------------------------------
# bench_trim.py    one-point trim of the model and its readout error
# ------------------------------------------------------------------------------

import math
import sys

from trim.codefile import read_sums
from trim.codemap import load_map
from trim.procedure import DEFAULT_WORD, FRAMES, MID_CODE, SUMS, TrimError, run_trim

from . import blocks, readout
from .bench import figure, main, timed
from .converter import Converter, Offset
from .tester import ModelTester

SUPPLIES = (1.7, 1.8, 1.9)
AVERAGES = (16, 64)


def supply_label(supply):
    return f"{supply * 1000:.0f}mv"


def body(setting):
    code_map = load_map()
    tester_supply = readout.TESTER_SUPPLY

    with timed("sensor DC at three supplies"):
        runs = blocks.sensor_dc(setting, SUPPLIES)
        fits = {supply: run.fit() for supply, run in runs.items()}
    sensors = {supply: fit.sensor for supply, fit in fits.items()}

    with timed("DAC weights"):
        dac = blocks.dac_weights(setting)
    with timed("comparator noise at 0 and 70 C"):
        noise = blocks.noise(setting)

    # The offset searches sit at the codes of the exactly trimmed part at
    # each supply, the codes that the readout will see, and at mid-scale,
    # where the trim reads the offset in test mode.
    vlsb = setting.vref / 1024
    word_exact = readout.exact_word(sensors[tester_supply], code_map, vlsb)
    codes = {(supply, temp): math.floor(float(sensors[supply].vbe(temp, word_exact)) / vlsb)
             for supply in SUPPLIES for temp in blocks.OFFSET_TEMPS}
    search = blocks.SEARCH_CORNER if setting.seed is None else blocks.SEARCH_MISMATCH
    plan = blocks.search_plan(tester_supply, SUPPLIES, codes, search, testmode_code=MID_CODE)
    with timed(f"{len(plan)} offset searches"):
        points = blocks.offset_points(setting, plan, dac)

    # Every supply's offset follows the tester's supply's curve, moved to
    # meet its own search at the soak.
    curve = [point for point in points
             if point.supply == tester_supply and point.code != MID_CODE]
    converters = {}
    for supply in SUPPLIES:
        soak = next(point for point in points
                    if point.supply == supply and point.temp_c == code_map.soak_c
                    and point.code != MID_CODE)
        shift = soak.offset - next(point.offset for point in curve
                                   if point.temp_c == code_map.soak_c)
        offset = Offset(temps_c=tuple(point.temp_c for point in curve),
                        values=tuple(point.offset + shift for point in curve))
        converters[supply] = Converter(vref=setting.vref, attenuation=dac.attenuation,
                                       offset=offset, noise=noise, weights=dac.weights)
    testmode_point = next(point for point in points if point.code == MID_CODE)
    tester_converter = converters[tester_supply]
    testmode = tester_converter.replace(offset=Offset.constant(testmode_point.offset))

    # trim at the soak and the tester's supply
    tester = ModelTester(sensors[tester_supply], tester_converter, testmode, code_map.soak_c,
                         setting.folder / "codes")
    # A part that the procedure rejects is read out at word 27 with its
    # test-mode offset, because its error is what a host would see if the
    # part were shipped.
    try:
        result = run_trim(tester, code_map, frames=FRAMES)
        word, offset_lsb = result.applied_word, result.offset_lsb
    except TrimError as error:
        print(f"trim rejected the part: {error}", file=sys.stderr, flush=True)
        result = None
        reading = read_sums(tester.read(1, DEFAULT_WORD, FRAMES, SUMS))
        word, offset_lsb = DEFAULT_WORD, reading.sums[1] / FRAMES + 0.5 - MID_CODE

    bound = readout.trim_bound_lsb(tester_converter, testmode,
                                   float(sensors[tester_supply].vbe(code_map.soak_c, word)),
                                   code_map.soak_c)
    part = readout.Readout(sensors=sensors, converters=converters, code_map=code_map,
                           word=word, offset_lsb=offset_lsb, word_exact=word_exact,
                           trim_bound=bound)
    part.write_curve(setting.folder / "error_curve.csv", *readout.FULL_RANGE)

    # model parameters
    for supply in SUPPLIES:
        label = supply_label(supply)
        figure(f"vbe_30c_{label}_v", sensors[supply].vbe_reference)
        figure(f"fit_max_{label}_uv", fits[supply].residual_max * 1e6)
        figure(f"table_sum_{label}_ppm", runs[supply].superposition * 1e6)
    figure("slope_n", sensors[tester_supply].slope_n)
    figure("attenuation", dac.attenuation)
    for bit, weight in enumerate(dac.weights):
        figure(f"dac_bit{bit}_error_lsb", weight * 1024 - 2 ** bit)
    for point in points:
        name = ("vos_testmode" if point.code == MID_CODE
                else f"vos_{supply_label(point.supply)}_{point.temp_c:g}c")
        figure(f"{name}_mv", point.offset * 1000)
    for temp, sigma in zip(noise.temps_c, noise.sigmas):
        figure(f"noise_{temp:g}c_mv", sigma * 1000)

    # trim
    figure("trim_rejected", int(result is None))
    figure("trim_offset_lsb", offset_lsb)
    figure("trim_word_applied", word)
    figure("trim_word_exact", word_exact)
    figure("trim_bound_lsb", bound)
    if result is not None:
        figure("trim_raw_code", result.raw_code)
        figure("trim_word_computed", result.computed_word)
        figure("trim_residual_lsb", result.residual_lsb)
        figure("trim_out_of_range", int(result.out_of_range))
        figure("trim_readings", len(result.words))

    # single conversions
    full = part.errors(*readout.FULL_RANGE)
    body_range = part.errors(*readout.BODY_RANGE)
    figure("temp_error_c", full.total)
    figure("temp_error_body_c", body_range.total)
    figure("temp_error_noiseless_c", full.deterministic)
    figure("worst_temp_c", full.worst_temp_c)
    figure("worst_supply_v", full.worst_supply)
    print_contributions("err", full)
    figure("resolution_c", part.resolution(*readout.FULL_RANGE, 1))
    figure("vref_sensitivity_c", part.vref_sensitivity(*readout.FULL_RANGE))
    figure("vref_tc_sensitivity_c", part.vref_sensitivity(*readout.FULL_RANGE, ratio=0.0,
                                                          tc=readout.VREF_TC_STEP))

    # averaged readings
    for frames in AVERAGES:
        full = part.errors(*readout.FULL_RANGE, frames=frames)
        body_range = part.errors(*readout.BODY_RANGE, frames=frames)
        figure(f"temp_error_avg{frames}_c", full.total)
        figure(f"temp_error_avg{frames}_body_c", body_range.total)
        figure(f"noise_rms_avg{frames}_c", full.noise_rms)
        figure(f"resolution_avg{frames}_c", part.resolution(*readout.FULL_RANGE, frames))
        print_contributions(f"err{frames}", full)
        print_contributions(f"err{frames}_body", body_range)


def print_contributions(prefix, errors):
    figure(f"{prefix}_quantization_c", errors.quantization)
    figure(f"{prefix}_noise_c", errors.noise)
    figure(f"{prefix}_trim_reading_c", errors.trim_reading)
    figure(f"{prefix}_trim_step_c", errors.trim_step)
    figure(f"{prefix}_offset_drift_c", errors.offset_drift)
    figure(f"{prefix}_supply_c", errors.supply)
    figure(f"{prefix}_curvature_c", errors.curvature)
    figure(f"{prefix}_dac_c", errors.dac)


if __name__ == "__main__":
    sys.exit(main(body))
