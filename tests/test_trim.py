# ------------------------------------------------------------------------------
# test_trim.py    known answers of the trim procedure
# ------------------------------------------------------------------------------

import math
import pathlib

import pytest

from trim.codefile import CodeFileError
from trim.codemap import CodeMap, load_map, thermal_voltage
from trim.procedure import MID_CODE, TrimError, clamp, run_trim, worst_corner
from trim_parts import (FileTester, PartTester, device_curve, dithered_sum, law_values,
                        linear_values, units_ratio)

CASES = pathlib.Path(__file__).resolve().parent / "cases"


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
    return [word for tm, word, frames, sums in tester.requests if tm == 0]


def summed_value(value, offset_lsb=0.0, frames=64):
    """Offset-corrected value that a part's sums give, sum/N + 0.5 less the offset read."""
    offset = dithered_sum(MID_CODE + offset_lsb, frames) / frames + 0.5 - MID_CODE
    return dithered_sum(value + offset_lsb, frames) / frames + 0.5 - offset


def word_from(value, code_map):
    """(B + 27) r - B for an offset-corrected value at word 27."""
    volts = (value - code_map.c30) * code_map.vlsb
    ratio = math.exp(-volts / (code_map.slope_n * thermal_voltage(code_map.soak_c)))
    return (code_map.base_units + 27) * ratio - code_map.base_units


# ==============================================================================
# Sign and slope
# ==============================================================================
# Three-point map: c30 = 706 LSB, n = 1.02, so n kT/q = 26.6459 mV at 30 C, and
# 52 base units. A part 4 LSB high has r = exp(-3.90625 / 26.6459) and
# 79 r - 52 = 16.228.

@pytest.mark.parametrize("shift, word, applied", [(4, 16.228, 16), (-4, 39.473, 39)])
def test_part_high_or_low_gets_the_formula_word(tmp_path, three_points, shift, word, applied):
    tester = PartTester(tmp_path, law_values(three_points, shift), offset_lsb=2.3)
    result = run_trim(tester, three_points)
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
    result = run_trim(tester, three_points)
    assert result.offset_lsb == pytest.approx(offset, abs=0.01)
    assert result.raw_code == pytest.approx(706 + 4 + offset - 0.5, abs=0.01)
    assert result.applied_word == 16
    assert tester.requests[0] == (1, 27, 64, 2)


# ==============================================================================
# Measured slope
# ==============================================================================
# Parts built from the typical part's own VBE against word at 30 C, shifted
# by 9 LSB either way.

@pytest.mark.parametrize("shift", [9, -9])
def test_device_curve_trims_with_the_measured_slope(tmp_path, typical, shift):
    values = device_curve(typical) + shift
    result = run_trim(PartTester(tmp_path, values, offset_lsb=1.3), typical)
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
    result = run_trim(PartTester(tmp_path, values, offset_lsb=1.3), card)
    assert abs(formula_residual(values, result, card)) >= 0.3


@pytest.mark.parametrize("shift", [9, -9])
def test_card_slope_moves_the_unrounded_word(tmp_path, typical, shift):
    # The curve read at the unrounded word, free of the rounding to a word
    card = CodeMap(typical.temps_c, typical.values_lsb, 1.0, typical.vlsb, typical.soak_c,
                   base_units=typical.base_units)
    values = device_curve(typical) + shift
    misses = {}
    for name, code_map in (("measured", typical), ("card", card)):
        result = run_trim(PartTester(tmp_path, values), code_map)
        misses[name] = abs(_curve_at(values, result.computed_word) - typical.c30)
    assert misses["measured"] < 0.05
    assert misses["card"] > 0.1


def _curve_at(values, word):
    lower = min(max(math.floor(word), 0), 62)
    return values[lower] + (word - lower) * (values[lower + 1] - values[lower])


# ==============================================================================
# Ends of the word range
# ==============================================================================

@pytest.mark.parametrize("shift, word, applied", [(12, -1.229, 0), (-12, 70.925, 63)])
def test_part_beyond_the_range_is_clamped_and_flagged(tmp_path, typical, shift, word, applied):
    tester = PartTester(tmp_path, law_values(typical, shift))
    result = run_trim(tester, typical)
    assert result.computed_word == pytest.approx(word, abs=0.02)
    assert result.applied_word == applied
    assert result.out_of_range
    assert result.words == [27, applied]


@pytest.mark.parametrize("target, applied", [
    pytest.param(63.3, 63, marks=pytest.mark.xfail(strict=True, reason=(
        "the sums read this part 0.0071 LSB low at word 27, and near the top a "
        "word moves 4.3 times as far, so the formula gives 63.330, outside "
        "63.3 +- 0.02; test_near_end_words_are_those_of_the_sums holds it exactly"))),
    (-0.3, 0),
])
def test_part_just_inside_stays_at_the_end_unflagged(tmp_path, typical, target, applied):
    shift = -typical.slope_n * thermal_voltage(30.0) * math.log(units_ratio(typical, target)) / typical.vlsb
    tester = PartTester(tmp_path, law_values(typical, shift))
    result = run_trim(tester, typical)
    assert result.computed_word == pytest.approx(target, abs=0.02)
    assert result.applied_word == applied
    assert not result.out_of_range
    assert all(0 <= word <= 63 for word in sensor_words(tester))
    assert result.words == [27, applied]


@pytest.mark.parametrize("target, applied", [(63.6, 63), (-0.6, 0)])
def test_part_just_outside_is_flagged(tmp_path, typical, target, applied):
    shift = -typical.slope_n * thermal_voltage(30.0) * math.log(units_ratio(typical, target)) / typical.vlsb
    result = run_trim(PartTester(tmp_path, law_values(typical, shift)), typical)
    assert result.computed_word == pytest.approx(target, abs=0.02)
    assert result.applied_word == applied
    assert result.out_of_range


@pytest.mark.parametrize("crossing, applied", [
    pytest.param(0.1, 0, marks=pytest.mark.xfail(strict=True, reason=(
        "the sums read word 0 0.0052 LSB low, so its residual of -0.045 LSB "
        "reads -0.0502, just outside 0.05; test_residual_is_that_of_the_sums "
        "holds it exactly"))),
    (62.9, 63),
])
def test_formula_outside_the_window_flags_the_part(tmp_path, typical, crossing, applied):
    # 0.45 LSB a word, so the formula overshoots past the end while the end
    # word itself reads within half a step
    tester = PartTester(tmp_path, linear_values(typical, crossing, 0.45))
    result = run_trim(tester, typical)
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

# The sums read the offset of these parts 0.00625 LSB low (-1.40625), and at
# 20.8 and 34.8 the kept word 0.0029 LSB high, so that their residual of
# 0.05 LSB reads 0.0592.
ROUNDED_UP = pytest.mark.xfail(strict=True, reason=(
    "a sum of 64 reads to 1/128 LSB, and the residual of 0.05 LSB reads 0.0592, "
    "outside 0.05 +- 0.005; test_residual_is_that_of_the_sums holds it exactly"))


@pytest.mark.parametrize("crossing, words, applied", [
    (20.2, [27, 22, 21, 20], 20),
    pytest.param(20.8, [27, 23, 22, 21, 20], 21, marks=ROUNDED_UP),
    pytest.param(34.8, [27, 33, 34, 35], 35, marks=ROUNDED_UP),
    (34.2, [27, 32, 33, 34, 35], 34),
])
def test_nearer_of_the_straddling_words_is_kept(tmp_path, typical, crossing, words, applied):
    tester = PartTester(tmp_path, linear_values(typical, crossing, 0.25), offset_lsb=-1.4)
    result = run_trim(tester, typical)
    assert result.words == words
    assert result.applied_word == applied
    assert abs(result.residual_lsb) == pytest.approx(0.05, abs=0.005)
    assert not result.out_of_range


# ==============================================================================
# Mode changes and implausible readings
# ==============================================================================

def test_first_sum_of_every_reading_is_dropped(tmp_path, typical):
    values = law_values(typical, 3)
    clean = run_trim(PartTester(tmp_path / "clean", values), typical)

    # A first sum kept in sensor mode would hold the force pad and stop the
    # trim, and one kept in test mode would move the offset by 9 LSB.
    def first(tm, word, frames):
        return frames * (MID_CODE + 9 if tm else MID_CODE)
    tester = PartTester(tmp_path / "settling", values, first_sum=first)
    result = run_trim(tester, typical)
    assert result == clean
    assert all((frames, sums) == (64, 2) for tm, word, frames, sums in tester.requests)


@pytest.mark.parametrize("replace", [
    lambda word, frames, sums: [MID_CODE * frames] * len(sums),
    pytest.param(
        lambda word, frames, sums: [total - total // frames + MID_CODE for total in sums],
        marks=pytest.mark.xfail(strict=True, reason=(
            "one frame at the force pad moves the mean of 64 frames by about 3 LSB, "
            "well inside the 40 LSB of a plausible VBE, and the check looks only at "
            "that mean"))),
    lambda word, frames, sums: [MID_CODE * frames] * len(sums) if word != 27 else sums,
    lambda word, frames, sums: sums[:1] + [MID_CODE * frames] * (len(sums) - 1),
])
def test_force_pad_in_sensor_mode_is_rejected(tmp_path, typical, replace):
    tester = PartTester(tmp_path, law_values(typical, 3), sensor_sums=replace)
    with pytest.raises(TrimError, match="no plausible VBE"):
        run_trim(tester, typical)


def test_sensor_code_in_test_mode_is_rejected(tmp_path, typical):
    tester = PartTester(tmp_path, law_values(typical, 0), offset_lsb=200)
    with pytest.raises(TrimError, match="not the force pad"):
        run_trim(tester, typical)


class MislabelledTester(PartTester):
    def read(self, tm, word, frames, sums):
        return super().read(tm, word if tm else word ^ 1, frames, sums)


def test_reading_of_another_word_is_rejected(tmp_path, typical):
    with pytest.raises(TrimError, match="asked for"):
        run_trim(MislabelledTester(tmp_path, law_values(typical, 0)), typical)


class MiscountTester(PartTester):
    def __init__(self, folder, values, miscount):
        super().__init__(folder, values)
        self.miscount = miscount

    def read(self, tm, word, frames, sums):
        return super().read(tm, word, *self.miscount(frames, sums))


@pytest.mark.parametrize("miscount, message", [
    (lambda frames, sums: (frames, sums - 1), "1 sums where 2 were asked for"),
    (lambda frames, sums: (frames, sums + 1), "3 sums where 2 were asked for"),
    (lambda frames, sums: (16, sums), "sums of 16 frames where 64 were asked for"),
])
def test_reading_with_too_few_sums_or_other_frames_is_rejected(tmp_path, typical, miscount,
                                                                message):
    with pytest.raises(TrimError, match=message):
        run_trim(MiscountTester(tmp_path, law_values(typical, 0), miscount), typical)


@pytest.mark.parametrize("name, tm, message", [
    ("testmode_16_frames.sums", 1, "sums of 16 frames where 64"),
    ("testmode_one_sum.sums", 1, "1 sums where 2"),
    ("sensor_16_frames.sums", 0, "sums of 16 frames where 64"),
    ("sensor_one_sum.sums", 0, "1 sums where 2"),
])
def test_sum_file_of_other_frames_or_one_sum_is_refused(tmp_path, typical, name, tm, message):
    tester = FileTester(PartTester(tmp_path, law_values(typical, 0)), tm, CASES / "codes" / name)
    with pytest.raises(TrimError, match=message):
        run_trim(tester, typical)


# ==============================================================================
# Missing and damaged sum files
# ==============================================================================

@pytest.mark.parametrize("name", [
    "absent.sums", "empty.sums", "cut_in_last_sum.sums", "cut_between_lines.sums",
    "garbled_sum.sums", "garbled_title.sums", "sensor_word27.codes",
])
@pytest.mark.parametrize("tm", [1, 0])
def test_bad_sum_file_stops_the_trim(tmp_path, typical, name, tm):
    path = CASES / "codes" / name
    assert path.is_file() or name == "absent.sums"
    tester = FileTester(PartTester(tmp_path, law_values(typical, 0)), tm, path)
    with pytest.raises(CodeFileError):
        run_trim(tester, typical)


# ==============================================================================
# Readings as sums of 64
# ==============================================================================
# Three-point map, VLSB = 1/1024 V. A converter offset of 0.25 LSB puts the
# force pad at 512.25, whose 64 frames are 16 of 511 and 48 of 512: SUM 32752,
# mean 511.75, offset 0.25 LSB. A part 4.375 LSB high reads 710.625 at word
# 27, 56 frames of 710 and 8 of 711: SUM 45448, mean 710.125, and 4.375 LSB
# above c30 once the offset is taken off. So r = exp(-4.27246 / 26.6459) =
# 0.851852 and 79 r - 52 = 15.2963. Word 15 reads 706.1296, 24 frames of 705
# and 40 of 706 (SUM 45160), a residual of -0.125 LSB. Word 16 reads 706.5338,
# 62 frames of 706 and 2 of 707 (SUM 45186), +0.28125 LSB, so word 15 is kept.

def test_part_between_codes_gets_its_offset_and_word(tmp_path, three_points):
    tester = PartTester(tmp_path, law_values(three_points, 4.375), offset_lsb=0.25)
    result = run_trim(tester, three_points)
    assert result.offset_lsb == 0.25
    assert result.raw_code == 710.125
    assert result.computed_word == pytest.approx(15.2963, abs=0.0001)
    assert result.words == [27, 15, 16]
    assert result.applied_word == 15
    assert result.residual_lsb == -0.125
    assert not result.out_of_range
    sums = [path.read_text().split()[-1] for path in sorted(tmp_path.glob("*.sums"))]
    assert sums == ["32752", "45448", "45160", "45186"]


def test_single_code_loses_what_a_sum_of_64_reads(tmp_path, three_points):
    # One frame reads 710 and 512, so the 3/8 LSB is lost and word 16 follows
    tester = PartTester(tmp_path, law_values(three_points, 4.375), offset_lsb=0.25)
    result = run_trim(tester, three_points, frames=1)
    assert (result.offset_lsb, result.raw_code) == (0.5, 710.0)
    assert result.computed_word == pytest.approx(16.2276, abs=0.0001)
    assert result.applied_word == 16


@pytest.mark.parametrize("frames, distinct", [(64, 64), (1, 1)])
def test_sum_of_64_resolves_a_64th_of_an_lsb(tmp_path, three_points, frames, distinct):
    # Parts 1/64 LSB apart across one LSB, 710 to 710 + 63/64 at word 27
    raw_codes = []
    for step in range(64):
        values = law_values(three_points, 4 + step / 64)
        result = run_trim(PartTester(tmp_path / f"part{step}", values), three_points, frames=frames)
        raw_codes.append(result.raw_code)
    assert len(set(raw_codes)) == distinct
    if frames == 64:
        assert raw_codes == [709.5 + step / 64 for step in range(64)]
    else:
        assert raw_codes == [710.0] * 64


@pytest.mark.parametrize("frames", [0, 2, 16.0, 32, 256])
def test_frames_other_than_the_sum_register_takes_are_refused(tmp_path, three_points, frames):
    tester = PartTester(tmp_path, law_values(three_points, 0))
    with pytest.raises(ValueError, match="1, 4, 16 or 64"):
        run_trim(tester, three_points, frames=frames)
    assert tester.requests == []


@pytest.mark.parametrize("target", [63.3, -0.3, 63.6, -0.6])
def test_near_end_words_are_those_of_the_sums(tmp_path, typical, target):
    shift = -typical.slope_n * thermal_voltage(30.0) * math.log(units_ratio(typical, target)) / typical.vlsb
    values = law_values(typical, shift)
    result = run_trim(PartTester(tmp_path, values), typical)
    value = summed_value(values[27])
    assert abs(value - values[27]) <= 1 / 64
    assert result.computed_word == pytest.approx(word_from(value, typical), abs=1e-9)


@pytest.mark.parametrize("lsb_per_word, crossing, offset, applied", [
    (0.45, 0.1, 0.0, 0),
    (0.25, 20.8, -1.4, 21),
    (0.25, 34.8, -1.4, 35),
])
def test_residual_is_that_of_the_sums(tmp_path, typical, lsb_per_word, crossing, offset, applied):
    values = linear_values(typical, crossing, lsb_per_word)
    result = run_trim(PartTester(tmp_path, values, offset_lsb=offset), typical)
    residual = summed_value(values[applied], offset) - typical.c30
    assert abs(residual - (values[applied] - typical.c30)) <= 1 / 64
    assert result.applied_word == applied
    assert result.residual_lsb == pytest.approx(residual, abs=1e-9)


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
