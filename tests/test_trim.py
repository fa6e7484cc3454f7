# ------------------------------------------------------------------------------
# test_trim.py    known answers of the trim procedure
# ------------------------------------------------------------------------------

import math
import pathlib

import pytest

from trim.codefile import CodeFileError
from trim.codemap import CodeMap, load_map, thermal_voltage
from trim.procedure import TrimError, clamp, run_trim, worst_corner
from trim_parts import (FileTester, PartTester, device_curve, law_values, linear_values,
                        units_ratio)

CASES = pathlib.Path(__file__).resolve().parent / "cases"

# Frames for known answers that must resolve a few thousandths of an LSB
FINE = 256


@pytest.fixture
def typical():
    return load_map()


@pytest.fixture
def three_points():
    return load_map(CASES / "maps" / "three_points.csv")


def formula_residual(values, result, code_map):
    """Residual at the rounded, clamped word of the formula, before stepping."""
    return values[clamp(math.floor(result.computed_word + 0.5))] - code_map.c30


def sensor_words(tester):
    return [word for tm, word, frames in tester.requests if tm == 0]


# ==============================================================================
# Sign and slope
# ==============================================================================
# Three-point map: c30 = 706 LSB, n = 1.02, so n kT/q = 26.6459 mV at 30 C, and
# 52 base units. A part 4 LSB high has r = exp(-3.90625 / 26.6459) and
# 79 r - 52 = 16.228.

@pytest.mark.parametrize("shift, word, applied", [(4, 16.228, 16), (-4, 39.473, 39)])
def test_part_high_or_low_gets_the_formula_word(tmp_path, three_points, shift, word, applied):
    tester = PartTester(tmp_path, law_values(three_points, shift), offset_lsb=2.3)
    result = run_trim(tester, three_points, frames=FINE)
    assert result.computed_word == pytest.approx(word, abs=0.02)
    assert result.applied_word == applied
    assert abs(result.residual_lsb) < 0.5 * 0.31
    assert not result.out_of_range


def test_high_part_gets_less_current_and_low_part_more(tmp_path, three_points):
    high = run_trim(PartTester(tmp_path, law_values(three_points, 2)), three_points)
    low = run_trim(PartTester(tmp_path, law_values(three_points, -2)), three_points)
    assert high.applied_word < 27 < low.applied_word


@pytest.mark.parametrize("offset", [-6.3, 0.0, 4.4])
def test_offset_is_measured_and_removed(tmp_path, three_points, offset):
    tester = PartTester(tmp_path, law_values(three_points, 4), offset_lsb=offset)
    result = run_trim(tester, three_points, frames=FINE)
    assert result.offset_lsb == pytest.approx(offset, abs=0.01)
    assert result.raw_code == pytest.approx(706 + 4 + offset - 0.5, abs=0.01)
    assert result.applied_word == 16
    assert tester.requests[0] == (1, 27, FINE + 1)


# ==============================================================================
# Measured slope
# ==============================================================================
# Parts built from the typical part's own VBE against word at 30 C, shifted
# by 9 LSB either way.

@pytest.mark.parametrize("shift", [9, -9])
def test_device_curve_trims_with_the_measured_slope(tmp_path, typical, shift):
    values = device_curve(typical) + shift
    result = run_trim(PartTester(tmp_path, values, offset_lsb=1.3), typical, frames=FINE)
    assert abs(formula_residual(values, result, typical)) < 0.3
    assert abs(result.residual_lsb) < 0.3


@pytest.mark.parametrize("shift", [
    9,
    pytest.param(-9, marks=pytest.mark.xfail(strict=True, reason=(
        "the slope of pnp_05v5_W3p40L3p40 is only 1.5% above nf, so for a part "
        "9 LSB low n = nf leaves 0.24 LSB at the formula's word, under 0.3 LSB"))),
])
def test_device_curve_misses_with_the_card_slope(tmp_path, typical, shift):
    card = CodeMap(typical.temps_c, typical.values_lsb, 1.0, typical.vlsb, typical.soak_c,
                   base_units=typical.base_units)
    values = device_curve(typical) + shift
    result = run_trim(PartTester(tmp_path, values, offset_lsb=1.3), card, frames=FINE)
    assert abs(formula_residual(values, result, card)) >= 0.3


@pytest.mark.parametrize("shift", [9, -9])
def test_card_slope_moves_the_unrounded_word(tmp_path, typical, shift):
    # The curve read at the unrounded word, free of the rounding to a word
    card = CodeMap(typical.temps_c, typical.values_lsb, 1.0, typical.vlsb, typical.soak_c,
                   base_units=typical.base_units)
    values = device_curve(typical) + shift
    misses = {}
    for name, code_map in (("measured", typical), ("card", card)):
        result = run_trim(PartTester(tmp_path, values), code_map, frames=FINE)
        misses[name] = abs(_curve_at(values, result.computed_word) - typical.c30)
    assert misses["measured"] < 0.05
    assert misses["card"] > 0.1


def _curve_at(values, word):
    lower = min(max(math.floor(word), 0), 62)
    return values[lower] + (word - lower) * (values[lower + 1] - values[lower])


# ==============================================================================
# Ends of the word range
# ==============================================================================

@pytest.mark.parametrize("shift, word, applied", [(12, -1.230, 0), (-12, 70.923, 63)])
def test_part_beyond_the_range_is_clamped_and_flagged(tmp_path, typical, shift, word, applied):
    tester = PartTester(tmp_path, law_values(typical, shift))
    result = run_trim(tester, typical, frames=FINE)
    assert result.computed_word == pytest.approx(word, abs=0.02)
    assert result.applied_word == applied
    assert result.out_of_range
    assert result.words == [27, applied]


@pytest.mark.parametrize("target, applied", [(63.3, 63), (-0.3, 0)])
def test_part_just_inside_stays_at_the_end_unflagged(tmp_path, typical, target, applied):
    shift = -typical.slope_n * thermal_voltage(30.0) * math.log(units_ratio(typical, target)) / typical.vlsb
    tester = PartTester(tmp_path, law_values(typical, shift))
    result = run_trim(tester, typical, frames=FINE)
    assert result.computed_word == pytest.approx(target, abs=0.02)
    assert result.applied_word == applied
    assert not result.out_of_range
    assert all(0 <= word <= 63 for word in sensor_words(tester))
    assert result.words == [27, applied]


@pytest.mark.parametrize("target, applied", [(63.6, 63), (-0.6, 0)])
def test_part_just_outside_is_flagged(tmp_path, typical, target, applied):
    shift = -typical.slope_n * thermal_voltage(30.0) * math.log(units_ratio(typical, target)) / typical.vlsb
    result = run_trim(PartTester(tmp_path, law_values(typical, shift)), typical, frames=FINE)
    assert result.computed_word == pytest.approx(target, abs=0.02)
    assert result.applied_word == applied
    assert result.out_of_range


@pytest.mark.parametrize("crossing, applied", [(0.1, 0), (62.9, 63)])
def test_formula_outside_the_window_flags_the_part(tmp_path, typical, crossing, applied):
    # 0.45 LSB a word, so the formula overshoots past the end while the end
    # word itself reads within half a step
    tester = PartTester(tmp_path, linear_values(typical, crossing, 0.45))
    result = run_trim(tester, typical, frames=FINE)
    assert not -0.5 <= result.computed_word <= 63.5
    assert result.applied_word == applied
    assert abs(result.residual_lsb) < 0.05
    assert result.out_of_range


@pytest.mark.parametrize("crossing, applied", [(66, 63), (-3, 0)])
def test_end_word_still_far_from_c30_is_flagged(tmp_path, typical, crossing, applied):
    # 0.1 LSB a word, so the formula stops short and stepping runs into the end
    tester = PartTester(tmp_path, linear_values(typical, crossing, 0.1))
    result = run_trim(tester, typical)
    assert -0.5 <= result.computed_word <= 63.5
    assert result.applied_word == applied
    assert result.out_of_range
    assert result.words[-1] == applied
    assert all(0 <= word <= 63 for word in sensor_words(tester))


# ==============================================================================
# Crossing between two words
# ==============================================================================
# 0.25 LSB a word with the crossing 0.2 of a word from the nearer word. The
# formula starts two or three words short, so stepping finds the crossing.

@pytest.mark.parametrize("crossing, words, applied", [
    (20.2, [27, 22, 21, 20], 20),
    (20.8, [27, 23, 22, 21, 20], 21),
    (34.8, [27, 33, 34, 35], 35),
    (34.2, [27, 32, 33, 34, 35], 34),
])
def test_nearer_of_the_straddling_words_is_kept(tmp_path, typical, crossing, words, applied):
    tester = PartTester(tmp_path, linear_values(typical, crossing, 0.25), offset_lsb=-1.4)
    result = run_trim(tester, typical, frames=FINE)
    assert result.words == words
    assert result.applied_word == applied
    assert abs(result.residual_lsb) == pytest.approx(0.05, abs=0.005)
    assert not result.out_of_range


# ==============================================================================
# Mode changes and implausible readings
# ==============================================================================

def test_first_done_of_every_reading_is_dropped(tmp_path, typical):
    values = law_values(typical, 3)
    clean = run_trim(PartTester(tmp_path / "clean", values), typical)

    # The conversion after TM falls still converts VFORCE, and the one after a
    # word change is 9 LSB off while vbe settles.
    def first(tm, word):
        return 512 + 9 if tm else 512
    tester = PartTester(tmp_path / "settling", values, first_code=first)
    result = run_trim(tester, typical)
    assert result == clean
    assert all(frames == 17 for tm, word, frames in tester.requests)


@pytest.mark.parametrize("replace", [
    lambda word, codes: [512] * len(codes),
    lambda word, codes: codes[:5] + [512] + codes[6:],
    lambda word, codes: [512] * len(codes) if word != 27 else codes,
])
def test_force_pad_code_in_sensor_mode_is_rejected(tmp_path, typical, replace):
    tester = PartTester(tmp_path, law_values(typical, 3), sensor_codes=replace)
    with pytest.raises(TrimError, match="no plausible VBE"):
        run_trim(tester, typical)


def test_sensor_code_in_test_mode_is_rejected(tmp_path, typical):
    tester = PartTester(tmp_path, law_values(typical, 0), offset_lsb=200)
    with pytest.raises(TrimError, match="not the force pad"):
        run_trim(tester, typical)


class MislabelledTester(PartTester):
    def read(self, tm, word, frames):
        return super().read(tm, word if tm else word ^ 1, frames)


def test_reading_of_another_word_is_rejected(tmp_path, typical):
    with pytest.raises(TrimError, match="asked for"):
        run_trim(MislabelledTester(tmp_path, law_values(typical, 0)), typical)


class ShortTester(PartTester):
    def read(self, tm, word, frames):
        return super().read(tm, word, frames - 1)


def test_reading_with_too_few_frames_is_rejected(tmp_path, typical):
    with pytest.raises(TrimError, match="were asked for"):
        run_trim(ShortTester(tmp_path, law_values(typical, 0)), typical)


# ==============================================================================
# Missing and damaged code files
# ==============================================================================

@pytest.mark.parametrize("name", [
    "absent.codes", "empty.codes", "cut_in_last_code.codes", "cut_between_lines.codes",
    "garbled_code.codes", "garbled_title.codes",
])
@pytest.mark.parametrize("tm", [1, 0])
def test_bad_code_file_stops_the_trim(tmp_path, typical, name, tm):
    path = CASES / "codes" / name
    assert path.is_file() or name == "absent.codes"
    tester = FileTester(PartTester(tmp_path, law_values(typical, 0)), tm, path)
    with pytest.raises(CodeFileError):
        run_trim(tester, typical)


# ==============================================================================
# Worst corner
# ==============================================================================

@pytest.mark.parametrize("residuals", [
    {"tt": 0.12, "ss_cold": -0.31, "ff_hot": 0.27},
    {"ff_hot": 0.27, "ss_cold": -0.31, "tt": 0.12},
])
def test_worst_corner_in_either_order(residuals):
    assert worst_corner(residuals) == ("ss_cold", -0.31)


@pytest.mark.parametrize("residuals", [
    {"tt": -0.05, "ff_hot": 0.4},
    {"ff_hot": 0.4, "tt": -0.05},
])
def test_worst_corner_positive_in_either_order(residuals):
    assert worst_corner(residuals) == ("ff_hot", 0.4)


def test_worst_corner_of_nothing_fails():
    with pytest.raises(ValueError):
        worst_corner({})
