# ------------------------------------------------------------------------------
# bench_vbe.py    model codes against whole-circuit conversions
# ------------------------------------------------------------------------------

import math
import sys

from . import blocks
from .bench import figure, main, timed
from .converter import Converter, Offset

COMPARED_TEMPS = (0.0, 70.0)


def code_error(model_codes, transistor_codes):
    """Largest code difference in LSB between model and transistors."""
    if len(model_codes) != len(transistor_codes) or not model_codes:
        raise ValueError("model and transistor codes differ in number")
    return max(abs(int(model) - int(transistor))
               for model, transistor in zip(model_codes, transistor_codes))


def body(setting):
    with timed("sensor DC"):
        run = blocks.sensor_dc(setting, [setting.vdd])[setting.vdd]
        fit = run.fit()
    model = fit.sensor

    with timed("DAC weights"):
        dac = blocks.dac_weights(setting)

    # each offset search at the sensor's code at that temperature, at the
    # corner's own supply
    vlsb = setting.vref / 1024
    codes = {(setting.vdd, temp): math.floor(float(model.vbe(temp)) / vlsb)
             for temp in blocks.OFFSET_TEMPS}
    search = blocks.SEARCH_CORNER if setting.seed is None else blocks.SEARCH_MISMATCH
    plan = blocks.search_plan(setting.vdd, [setting.vdd], codes, search)
    with timed(f"{len(plan)} offset searches"):
        points = blocks.offset_points(setting, plan, dac)
    offset = Offset(temps_c=tuple(point.temp_c for point in points),
                    values=tuple(point.offset for point in points))
    converter = Converter(vref=setting.vref, attenuation=dac.attenuation, offset=offset,
                          weights=dac.weights)

    with timed("whole-circuit conversions"):
        transistor = [blocks.conversion(setting, temp) for temp in COMPARED_TEMPS]

    # fit and converter parameters
    figure("vg_v", model.vg)
    figure("vbe_30c_v", model.vbe_reference)
    figure("slope_n", model.slope_n)
    figure("xti_m", model.xti_m)
    figure("fit_rms_uv", fit.residual_rms * 1e6)
    figure("fit_max_uv", fit.residual_max * 1e6)
    figure("table_sum_ppm", run.superposition * 1e6)
    figure("attenuation", dac.attenuation)
    for point in points:
        figure(f"vos_{point.temp_c:g}c_mv", point.offset * 1000)
        figure(f"vos_code_{point.temp_c:g}c", point.code)

    # noiseless codes
    model_codes = []
    for conversion in transistor:
        model_code = int(converter.code(model.vbe(conversion.temp_c), conversion.temp_c))
        model_codes.append(model_code)
        label = f"{conversion.temp_c:g}c"
        figure(f"model_code_{label}", model_code)
        figure(f"transistor_code_{label}", conversion.code)
        figure(f"model_vbe_{label}_v", float(model.vbe(conversion.temp_c)))
        figure(f"transistor_vbe_{label}_v", conversion.vbe)
    figure("code_error_lsb", code_error(model_codes, [run.code for run in transistor]))


if __name__ == "__main__":
    sys.exit(main(body))
