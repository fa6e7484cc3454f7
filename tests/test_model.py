# ------------------------------------------------------------------------------
# test_model.py    known answers of the sensor and converter model
# ------------------------------------------------------------------------------

import math
import pathlib

import numpy as np
import pytest

from model import blocks, readout, sensor, spice
from model.bench_vbe import code_error
from model.converter import Converter, Offset
from model.tester import ModelTester
from trim.codefile import read_codes
from trim.codemap import CodeMap
from trim.procedure import run_trim

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "model"

# kT/q at 30 C and 70 C, 8.617333e-5 V/K x 303.15 K and x 343.15 K
VT_30C = 0.0261234
VT_70C = 0.0295703

# An ideal part of 63 base units, so words 0 and 63 differ by a ratio of 2
BASE_UNITS = 63
UNITS = np.arange(BASE_UNITS, BASE_UNITS + 64)


def ideal_sensor(vbe_reference=0.69, slope_n=1.0):
    return sensor.Sensor(vg=1.17, vbe_reference=vbe_reference, slope_n=slope_n, xti_m=3.0,
                         table=tuple(22.2e-9 * UNITS))


def ideal_runs(name="sensor_dc_ideal.out"):
    figures = spice.parse_figures((CASES / name).read_text())
    return blocks.sensor_points(figures, [1.8])


def converter(offset_mv=0.0, attenuation=1.0, slope=0.0):
    return Converter(vref=1.0, attenuation=attenuation,
                     offset=Offset(at_soak=offset_mv / 1000, slope=slope))


def typical_map(part, vlsb=1 / 1024):
    temps = np.arange(0.0, 71.0)
    return CodeMap(temps, part.vbe(temps) / vlsb, slope_n=part.slope_n, vlsb=vlsb,
                   base_units=BASE_UNITS)


# ==============================================================================
# Sensor
# ==============================================================================

def test_diode_law_slope_between_two_currents():
    # words 0 and 63 carry 63 and 126 units, a ratio of 2
    part = ideal_sensor()
    assert part.vbe(30, 63) - part.vbe(30, 0) == pytest.approx(VT_30C * math.log(2), abs=1e-7)
    assert part.vbe(70, 63) - part.vbe(70, 0) == pytest.approx(VT_70C * math.log(2), abs=1e-7)


def test_slope_n_scales_the_word_step():
    step = ideal_sensor(slope_n=1.02).vbe(30, 63) - ideal_sensor(slope_n=1.02).vbe(30, 0)
    assert step == pytest.approx(1.02 * VT_30C * math.log(2), abs=1e-7)


def test_vbe_falls_with_temperature_and_meets_vg_at_zero_kelvin():
    part = ideal_sensor()
    assert part.vbe(0) > part.vbe(30) > part.vbe(70)
    assert part.vbe(30) == pytest.approx(0.69, abs=1e-12)
    assert part.vbe(-273.15 + 1e-9) == pytest.approx(1.17, abs=1e-6)


def test_fit_recovers_the_ideal_law():
    run = ideal_runs()[1.8]
    fit = run.fit()
    assert fit.points == 30
    assert fit.sensor.vg == pytest.approx(1.17, abs=2e-4)
    assert fit.sensor.vbe_reference == pytest.approx(0.69, abs=2e-6)
    assert fit.sensor.slope_n == pytest.approx(1.0, abs=2e-4)
    assert fit.sensor.xti_m == pytest.approx(3.0, abs=0.02)
    assert fit.residual_max < 2e-6


def test_table_is_the_sum_of_the_legs():
    run = ideal_runs()[1.8]
    assert run.table == pytest.approx(22.2e-9 * UNITS, rel=1e-4)
    assert run.superposition < 1e-6


def test_legs_that_do_not_add_are_refused():
    figures = spice.parse_figures((CASES / "sensor_dc_ideal.out").read_text())
    figures["ipnp[1.8,30,27]"] *= 1.001
    with pytest.raises(spice.SimulationError, match="legs do not add"):
        blocks.sensor_points(figures, [1.8])


def test_truncated_sweep_is_refused():
    with pytest.raises(spice.SimulationError, match="lacks words"):
        ideal_runs("sensor_dc_truncated.out")


def test_word_outside_the_table_is_refused():
    with pytest.raises(ValueError):
        ideal_sensor().vbe(30, 64)
    with pytest.raises(ValueError):
        ideal_sensor().vbe(30, -1)


# ==============================================================================
# Converter
# ==============================================================================

def test_positive_offset_lowers_the_code():
    # 0.5 V is code 512; +2 mV at the comparator is 2.048 LSB at the input
    assert converter().code(0.5, 30) == 512
    assert converter(offset_mv=2).code(0.5, 30) == 509
    assert converter(offset_mv=-2).code(0.5, 30) == 514


def test_offset_is_divided_by_the_attenuation():
    assert converter(offset_mv=1, attenuation=0.5).code(0.5, 30) == 509
    assert converter(offset_mv=1, attenuation=0.5).input_offset(30) == pytest.approx(0.002)


def test_code_is_floored_and_clamped():
    assert converter().code(0.5 + 0.999 / 1024, 30) == 512
    assert converter().code(-0.1, 30) == 0
    assert converter().code(1.2, 30) == 1023


def test_offset_line_through_three_temperatures():
    line = Offset.fit([30, 0, 70], [-1.5e-3, -1.8e-3, -1.1e-3])
    assert line.slope == pytest.approx((-1.1e-3 - -1.8e-3) / 70, rel=1e-9)
    assert line.at(30) == pytest.approx(np.mean([-1.5e-3, -1.8e-3, -1.1e-3])
                                        + line.slope * (30 - np.mean([30, 0, 70])), rel=1e-9)


def test_offset_drift_moves_the_code_the_right_way():
    # offset rising by 20 uV/K: 70 C reads 0.8 mV more offset than 30 C
    drifting = converter(slope=20e-6)
    assert drifting.code(0.5, 70) == 511
    assert drifting.code(0.5, 30) == 512


# ==============================================================================
# Readout
# ==============================================================================

def test_half_lsb_offset_error_leaves_only_its_ptat_part():
    # An offset read 0.5 LSB high is subtracted at trim and at readout, so the
    # trim aims VBE 0.5 LSB high and only the PTAT scaling of that shift stays:
    # 0.5 LSB x (343.15/303.15 - 1) = 0.066 LSB, about 0.035 C, read low at 70 C.
    part = ideal_sensor()
    code_map = typical_map(part)
    ideal = converter()
    word = readout.exact_word(part, code_map, ideal.vlsb, shift_lsb=0.5)
    trimmed = readout.Readout(sensors={1.8: part}, converter=ideal, code_map=code_map,
                              word=word, offset_lsb=0.5,
                              word_exact=readout.exact_word(part, code_map, ideal.vlsb))
    temps = np.array([30.0, 70.0])
    error = trimmed.error(trimmed.raw(1.8, temps, word, drift=False) - 0.5, temps)
    assert error[0] == pytest.approx(0.0, abs=1e-4)
    assert error[1] == pytest.approx(-0.035, abs=0.004)
    assert trimmed.errors(0, 70).trim_step == pytest.approx(0.036, abs=0.004)


def test_exact_trim_of_the_typical_part_reads_back_exactly():
    part = ideal_sensor()
    code_map = typical_map(part)
    word = readout.exact_word(part, code_map, 1 / 1024)
    assert word == pytest.approx(27, abs=1e-6)
    trimmed = readout.Readout(sensors={1.8: part}, converter=converter(), code_map=code_map,
                              word=27, offset_lsb=0.0, word_exact=word)
    errors = trimmed.errors(0, 70)
    assert errors.curvature < 1e-3
    assert errors.trim_step < 1e-3
    # the floor alone is worth up to half an LSB, 1.83 LSB a degree here
    assert 0.2 < errors.quantization <= 0.5 / 1.8 + 0.01


@pytest.mark.parametrize("bad", [1.7, 1.9])
def test_worst_supply_is_found_in_either_order(bad):
    part = ideal_sensor()
    code_map = typical_map(part)
    sensors = {1.7: part, 1.8: part, 1.9: part}
    sensors[bad] = ideal_sensor(vbe_reference=0.69 + 3e-3)
    trimmed = readout.Readout(sensors=sensors, converter=converter(), code_map=code_map,
                              word=27, offset_lsb=0.0, word_exact=27.0)
    errors = trimmed.errors(0, 70)
    assert errors.worst_supply == bad
    # 3 mV at 30 C is 3.396 mV at 70 C, where the law falls by 1.874 mV/C:
    # (1.17 - 0.69)/303.15 + 3 x 8.617e-5 x (1 + ln(343.15/303.15))
    assert errors.supply == pytest.approx(3.396 / 1.874, rel=0.01)
    assert errors.noiseless >= errors.supply - 0.3


def test_noise_enters_as_three_sigma_through_the_map_slope():
    part = ideal_sensor()
    code_map = typical_map(part)
    noisy = Converter(vref=1.0, attenuation=1.0, offset=Offset(0.0, 0.0), noise_sigma=0.3e-3)
    trimmed = readout.Readout(sensors={1.8: part}, converter=noisy, code_map=code_map,
                              word=27, offset_lsb=0.0, word_exact=27.0)
    slope_mv_per_c = (part.vbe(0) - part.vbe(70)) / 70 * 1000
    assert trimmed.errors(0, 70).noise == pytest.approx(3 * 0.3 / slope_mv_per_c, rel=0.03)


# ==============================================================================
# Model tester
# ==============================================================================

def test_first_frame_converts_the_setting_before_the_change(tmp_path):
    # 0.5 V is code 512 and VBE at 30 C, word 27, is 0.69 V, code 706
    tester = ModelTester(ideal_sensor(), converter(), 30.0, tmp_path, seed=1)
    assert read_codes(tester.read(1, 27, 3)).codes == [512, 512, 512]
    assert read_codes(tester.read(0, 27, 3)).codes == [512, 706, 706]
    assert read_codes(tester.read(0, 27, 2)).codes == [706, 706]


def test_tester_noise_follows_its_seed(tmp_path):
    noisy = Converter(vref=1.0, attenuation=1.0, offset=Offset(0.0, 0.0), noise_sigma=0.5e-3)

    def codes(seed, folder):
        tester = ModelTester(ideal_sensor(), noisy, 30.0, tmp_path / folder, seed=seed)
        return read_codes(tester.read(0, 27, 64)).codes

    assert codes(3, "a") == codes(3, "b")
    assert codes(3, "a") != codes(4, "c")
    assert 705 <= np.mean(codes(3, "a")) <= 707


@pytest.mark.xfail(strict=True, raises=TypeError, reason=(
    "run_trim asks the tester for sums, read(tm, word, frames, sums), and "
    "ModelTester still answers read(tm, word, frames) with a per-frame code file"))
def test_trim_of_the_typical_part_keeps_word_27(tmp_path):
    part = ideal_sensor()
    code_map = typical_map(part)
    tester = ModelTester(part, converter(offset_mv=-1.5), 30.0, tmp_path, seed=1)
    result = run_trim(tester, code_map, frames=16)
    assert result.applied_word == 27
    assert result.offset_lsb == pytest.approx(1.5, abs=0.01)
    assert abs(result.residual_lsb) < 0.5


# ==============================================================================
# Model against transistors
# ==============================================================================

@pytest.mark.parametrize("model_codes, transistor_codes",
                         [([766, 635], [765, 638]), ([765, 638], [766, 635]),
                          ([766, 635], [769, 634]), ([769, 634], [766, 635])])
def test_code_error_is_the_larger_difference_in_either_order(model_codes, transistor_codes):
    assert code_error(model_codes, transistor_codes) == 3


def test_code_error_needs_both_temperatures():
    with pytest.raises(ValueError):
        code_error([766], [766, 635])
