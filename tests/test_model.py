# ------------------------------------------------------------------------------
# test_model.py    known answers of the sensor and converter model
# ------------------------------------------------------------------------------

import math
import pathlib

import numpy as np
import pytest

from model import blocks, readout, sensor, spice
from model.bench_vbe import code_error
from model.converter import IDEAL_WEIGHTS, Converter, Noise, Offset, transition_levels
from model.tester import ModelTester
from trim.codefile import read_sums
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


def converter(offset_mv=0.0, attenuation=1.0, slope=0.0, noise_mv=0.0, weights=IDEAL_WEIGHTS):
    offset = Offset(temps_c=(30.0, 70.0),
                    values=(offset_mv / 1000, offset_mv / 1000 + slope * 40))
    return Converter(vref=1.0, attenuation=attenuation, offset=offset,
                     noise=Noise(temps_c=(30.0,), sigmas=(noise_mv / 1000,)), weights=weights)


def trimmed_part(part, code_map, sensors=None, word=27, offset_lsb=0.0, word_exact=27.0,
                 convert=None, trim_bound=0.0):
    sensors = {1.8: part} if sensors is None else sensors
    convert = converter() if convert is None else convert
    return readout.Readout(sensors=sensors, converters={supply: convert for supply in sensors},
                           code_map=code_map, word=word, offset_lsb=offset_lsb,
                           word_exact=word_exact, trim_bound=trim_bound)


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


def test_offset_passes_through_every_search_point():
    # through (0, -1.8), (30, -1.5), (70, -1.3) mV: with x = T - 30,
    # a = -0.2/2800 mV/K^2 and b = 0.01 + 30 a mV/K, so 50 C reads
    # 400 a + 20 b - 1.5 = -1.371429 mV
    offset = Offset(temps_c=(30, 0, 70), values=(-1.5e-3, -1.8e-3, -1.3e-3))
    assert offset.at([0, 30, 70]) == pytest.approx([-1.8e-3, -1.5e-3, -1.3e-3], rel=1e-9)
    assert offset.at(50) == pytest.approx(-1.371429e-3, rel=1e-6)
    with pytest.raises(ValueError):
        Offset(temps_c=(30, 30), values=(0.0, 1e-3))


def test_offset_drift_moves_the_code_the_right_way():
    # offset rising by 20 uV/K: 70 C reads 0.8 mV more offset than 30 C
    drifting = converter(slope=20e-6)
    assert drifting.code(0.5, 70) == 511
    assert drifting.code(0.5, 30) == 512


def test_noise_is_linear_between_its_temperatures_and_referred_through_k():
    noise = Noise(temps_c=(0, 70), sigmas=(0.25e-3, 0.32e-3))
    assert noise.at([0, 35, 70]) == pytest.approx([0.25e-3, 0.285e-3, 0.32e-3], rel=1e-9)
    halved = Converter(vref=1.0, attenuation=0.5, offset=Offset.constant(0.0), noise=noise)
    assert halved.input_noise(35) == pytest.approx(0.57e-3, rel=1e-9)


def test_ideal_weights_floor_the_level():
    assert transition_levels(IDEAL_WEIGHTS) == pytest.approx(np.arange(1, 1024) / 1024)
    levels = np.array([0.3, 511.999, 512.0, 700.5, 1022.9]) / 1024
    assert converter().code(levels, 30).tolist() == [0, 511, 512, 700, 1022]


def test_light_msb_skips_a_code_and_heavy_msb_widens_one():
    light = list(IDEAL_WEIGHTS)
    light[9] = 511 / 1024
    assert converter(weights=light).code(np.array([510.5, 511.5]) / 1024, 30).tolist() == [510, 512]
    heavy = list(IDEAL_WEIGHTS)
    heavy[9] = 513 / 1024
    assert converter(weights=heavy).code(np.array([512.5, 513.2]) / 1024, 30).tolist() == [511, 512]


def test_mean_code_under_noise():
    # E[floor(n + z)] = n - 1/2 for symmetric z, so a level of n LSB gives
    # n - 1/2 and a level of n + 1/2 gives n; at sigma = 1 LSB the spread is
    # sigma^2 + 1/12 to within 1e-4
    noisy = converter(noise_mv=1.0 / 1024 * 1000)
    means, variances = noisy.moments(np.array([706.0, 706.5]) / 1024, 30)
    assert means == pytest.approx([705.5, 706.0], abs=1e-9)
    assert variances == pytest.approx([1 + 1 / 12] * 2, abs=1e-4)
    assert converter().moments(706.3 / 1024, 30)[1] == 0


def test_dither_ripple_stays_within_its_bound():
    # at sigma = 0.3 LSB the mean of floor(x + z) is within exp(-2 pi^2 s^2)/pi
    # of x - 1/2, 0.054 LSB
    noisy = converter(noise_mv=0.3 / 1024 * 1000)
    levels = 700 + np.linspace(0, 1, 101)
    ripple = np.abs(noisy.mean_code(levels / 1024, 30) - (levels - 0.5))
    bound = math.exp(-2 * math.pi ** 2 * 0.3 ** 2) / math.pi
    assert 0.8 * bound < ripple.max() <= 1.01 * bound


def test_vref_error_scales_the_code():
    # VREF 0.1% high at use reads 0.7 V as 716.8/1.001 LSB; 10 ppm/K reads
    # 70 C with VREF 0.04% high
    high = converter().replace(vref_error=1e-3)
    assert high.continuous(0.7, 30) == pytest.approx(716.8 / 1.001, rel=1e-12)
    drifting = converter().replace(vref_tc=1e-5)
    assert drifting.vref_at(70) == pytest.approx(1.0004, rel=1e-12)
    assert drifting.vref_at(30) == 1.0


# ==============================================================================
# Readout
# ==============================================================================

def test_half_lsb_offset_error_leaves_only_its_ptat_part():
    # An offset read 0.5 LSB high is subtracted at trim and at readout, so the
    # trim aims VBE 0.5 LSB high and only the PTAT scaling of that shift stays:
    # 0.5 LSB x (343.15/303.15 - 1) = 0.066 LSB, about 0.035 C, read low at 70 C.
    part = ideal_sensor()
    code_map = typical_map(part)
    word = readout.exact_word(part, code_map, 1 / 1024, shift_lsb=0.5)
    trimmed = trimmed_part(part, code_map, word=word, offset_lsb=0.5,
                           word_exact=readout.exact_word(part, code_map, 1 / 1024))
    errors = trimmed.errors(0, 70)
    assert errors.trim_reading == pytest.approx(0.036, abs=0.004)
    assert errors.trim_step < 1e-3


def test_exact_trim_of_the_typical_part_reads_back_exactly():
    part = ideal_sensor()
    code_map = typical_map(part)
    word = readout.exact_word(part, code_map, 1 / 1024)
    assert word == pytest.approx(27, abs=1e-6)
    errors = trimmed_part(part, code_map, word_exact=word).errors(0, 70)
    assert errors.curvature < 1e-3
    assert errors.trim_step < 1e-3
    assert errors.trim_reading < 1e-3
    assert errors.dac == 0
    # the floor alone is worth up to half an LSB, 1.83 LSB a degree here
    assert 0.2 < errors.quantization <= 0.5 / 1.8 + 0.01


@pytest.mark.parametrize("bad", [1.7, 1.9])
def test_worst_supply_is_found_in_either_order(bad):
    part = ideal_sensor()
    code_map = typical_map(part)
    sensors = {1.7: part, 1.8: part, 1.9: part}
    sensors[bad] = ideal_sensor(vbe_reference=0.69 + 3e-3)
    errors = trimmed_part(part, code_map, sensors=sensors).errors(0, 70)
    assert errors.worst_supply == bad
    # 3 mV at 30 C is 3.396 mV at 70 C, where the law falls by 1.874 mV/C:
    # (1.17 - 0.69)/303.15 + 3 x 8.617e-5 x (1 + ln(343.15/303.15))
    assert errors.supply == pytest.approx(3.396 / 1.874, rel=0.01)
    assert errors.deterministic >= errors.supply - 0.3


def test_noise_enters_as_three_sigma_through_k_and_the_map_slope():
    part = ideal_sensor()
    code_map = typical_map(part)
    noisy = converter(noise_mv=0.3, attenuation=0.5)
    errors = trimmed_part(part, code_map, convert=noisy).errors(0, 70)
    slope_mv_per_c = (part.vbe(0) - part.vbe(70)) / 70 * 1000
    assert errors.noise == pytest.approx(3 * 0.6 / slope_mv_per_c, rel=0.03)


def test_averaged_reading_divides_the_spread_by_root_n():
    # sigma 1 LSB: one reading of 16 frames holds 1/4 LSB of the comparator's
    # noise and spreads by sqrt(1 + 1/12)/4 LSB with the quantizer's share,
    # each largest where the map is flattest; its dither ripple is below 1e-8 LSB
    part = ideal_sensor()
    code_map = typical_map(part)
    trimmed = trimmed_part(part, code_map, convert=converter(noise_mv=1000 / 1024))
    errors = trimmed.errors(0, 70, frames=16)
    flattest = trimmed.slope(readout.temperature_grid(0, 70)).min()
    assert errors.noise_rms == pytest.approx(1 / 4 / flattest, rel=1e-6)
    assert trimmed.resolution(0, 70, 16) == pytest.approx(math.sqrt(1 + 1 / 12) / 4 / flattest,
                                                          rel=1e-3)
    assert errors.noise == pytest.approx(3 * math.sqrt(1 + 1 / 12) / 4 / flattest, rel=1e-3)
    assert errors.quantization < 1e-4


def test_trim_bound_is_three_sigma_of_two_means():
    # sigma 1 LSB at both codes: 3 sqrt(2 (1 + 1/12) / 64)
    noisy = converter(noise_mv=1000 / 1024)
    bound = readout.trim_bound_lsb(noisy, noisy, 0.69)
    assert bound == pytest.approx(3 * math.sqrt(2 * (1 + 1 / 12) / 64), rel=1e-3)


def test_vref_sensitivity_is_the_code_times_the_ratio():
    # 0.1% moves code c by c x 0.001/1.001, through the map's slope
    part = ideal_sensor()
    code_map = typical_map(part)
    trimmed = trimmed_part(part, code_map)
    temps = readout.temperature_grid(0, 70)
    codes = part.vbe(temps) * 1024
    expected = np.max(codes * (1 - 1 / 1.001) / trimmed.slope(temps))
    assert trimmed.vref_sensitivity(0, 70) == pytest.approx(expected, rel=1e-6)
    assert 0.3 < expected < 0.45


def test_uniformly_heavy_dac_is_a_vref_error_less_its_soak_part():
    # every weight 0.1% heavy reads as VREF 0.1% high, and the trim at 30 C
    # takes off the part of that error at the soak's code
    part = ideal_sensor()
    code_map = typical_map(part)
    heavy = converter(noise_mv=1000 / 1024, weights=tuple(1.001 * weight for weight in IDEAL_WEIGHTS))
    errors = trimmed_part(part, code_map, convert=heavy).errors(0, 70, frames=16)
    temps = readout.temperature_grid(0, 70)
    codes = part.vbe(temps) * 1024
    moved = (codes - part.vbe(30.0) * 1024) * (1 - 1 / 1.001)
    assert errors.dac == pytest.approx(np.max(np.abs(moved) / (np.gradient(
        np.array([code_map.value_at(float(temp)) for temp in temps]), temps) * -1)), abs=0.005)


# ==============================================================================
# Model tester
# ==============================================================================

def model_tester(folder, convert=None, testmode=None, part=None):
    convert = converter() if convert is None else convert
    testmode = convert if testmode is None else testmode
    return ModelTester(ideal_sensor() if part is None else part, convert, testmode, 30.0, folder)


def test_first_sum_holds_the_setting_before_the_change(tmp_path):
    # 0.5 V is code 512 and VBE at 30 C, word 27, is 0.69 V, code 706
    tester = model_tester(tmp_path)
    assert read_sums(tester.read(1, 27, 4, 2)).sums == [2048, 2048]
    assert read_sums(tester.read(0, 27, 4, 2)).sums == [512 + 3 * 706, 4 * 706]
    assert read_sums(tester.read(0, 27, 4, 2)).sums == [4 * 706, 4 * 706]


def test_sums_carry_the_mean_under_noise(tmp_path):
    # vin at 706.5 LSB reads 706 on average, and at 706.0 LSB 705.5
    noisy = converter(noise_mv=0.3)
    centred = model_tester(tmp_path / "a", noisy, part=ideal_sensor(vbe_reference=706.5 / 1024))
    assert read_sums(centred.read(0, 27, 64, 2)).sums[1] == 64 * 706
    edge = model_tester(tmp_path / "b", noisy, part=ideal_sensor(vbe_reference=706.0 / 1024))
    assert read_sums(edge.read(0, 27, 64, 2)).sums[1] == 64 * 705.5


def test_test_mode_reads_through_its_own_offset(tmp_path):
    tester = model_tester(tmp_path, converter(), converter(offset_mv=-2))
    assert read_sums(tester.read(1, 27, 1, 1)).sums == [514]
    assert read_sums(tester.read(0, 27, 1, 2)).sums == [514, 706]


def test_trim_of_the_typical_part_keeps_word_27(tmp_path):
    part = ideal_sensor()
    code_map = typical_map(part)
    offset = converter(offset_mv=-1.5, noise_mv=0.3)
    result = run_trim(model_tester(tmp_path, offset, part=part), code_map)
    assert result.applied_word == 27
    assert result.offset_lsb == pytest.approx(1.536, abs=0.06)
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
