# ------------------------------------------------------------------------------
# test_codefile.py    tester code and sum files, good and damaged
# ------------------------------------------------------------------------------

import pathlib

import pytest

from trim.codefile import CodeFileError, read_codes, read_sums, write_codes, write_sums

CODES = pathlib.Path(__file__).resolve().parent / "cases" / "codes"

DAMAGED = [
    "empty.codes",
    "cut_in_line.codes",
    "cut_in_last_code.codes",
    "cut_between_lines.codes",
    "cut_before_frames.codes",
    "garbled_code.codes",
    "garbled_title.codes",
    "two_codes_on_a_line.codes",
    "blank_in_middle.codes",
    "fields_swapped.codes",
    "binary_byte.codes",
    "no_frames.codes",
    "extra_code.codes",
    "code_1024.codes",
    "code_negative.codes",
    "word_64.codes",
    "tm_2.codes",
    "sensor_word27.sums",
]

DAMAGED_SUMS = [
    "empty.sums",
    "cut_in_line.sums",
    "cut_in_last_sum.sums",
    "cut_between_lines.sums",
    "cut_before_sums.sums",
    "garbled_sum.sums",
    "garbled_title.sums",
    "two_sums_on_a_line.sums",
    "blank_in_middle.sums",
    "fields_swapped.sums",
    "binary_byte.sums",
    "no_sums.sums",
    "extra_sum.sums",
    "sum_65473.sums",
    "sum_over_4_frames.sums",
    "sum_negative.sums",
    "word_64.sums",
    "tm_2.sums",
    "frames_32.sums",
    "frames_0.sums",
    "sensor_word27.codes",
]


# ==============================================================================
# Code files
# ==============================================================================

def test_sensor_reading_is_read_in_order():
    reading = read_codes(CODES / "sensor_word27.codes")
    assert (reading.tm, reading.word, reading.codes) == (0, 27, [712, 711, 712, 713])


def test_test_mode_reading():
    reading = read_codes(CODES / "testmode.codes")
    assert (reading.tm, reading.word, reading.codes) == (1, 27, [514, 513, 513])


def test_line_ends_of_either_kind():
    reading = read_codes(CODES / "crlf.codes")
    assert (reading.tm, reading.word, reading.codes) == (0, 27, [712, 711, 712])


def test_blank_line_at_the_end_is_ignored():
    reading = read_codes(CODES / "blank_line.codes")
    assert (reading.tm, reading.word, reading.codes) == (0, 27, [712, 711, 712])


def test_written_file_reads_back(tmp_path):
    path = tmp_path / "reading.codes"
    write_codes(path, 1, 63, [0, 1023, 512])
    reading = read_codes(path)
    assert (reading.tm, reading.word, reading.codes) == (1, 63, [0, 1023, 512])


def test_missing_file_fails(tmp_path):
    with pytest.raises(CodeFileError, match="no such code file"):
        read_codes(tmp_path / "absent.codes")


def test_error_is_a_value_error():
    assert issubclass(CodeFileError, ValueError)


@pytest.mark.parametrize("name", DAMAGED)
def test_damaged_file_fails(name):
    assert (CODES / name).is_file()
    with pytest.raises(CodeFileError):
        read_codes(CODES / name)


def test_blank_line_inside_is_named():
    with pytest.raises(CodeFileError, match=":8: blank line"):
        read_codes(CODES / "blank_in_middle.codes")


@pytest.mark.parametrize("tm, word, codes", [
    (2, 27, [700]),
    (0, 64, [700]),
    (0, -1, [700]),
    (0, 27, [1024]),
    (0, 27, [-1]),
    (0, 27, []),
    (0, 27, [700.5]),
    (0.0, 27, [700]),
])
def test_writer_refuses_what_the_reader_would(tmp_path, tm, word, codes):
    path = tmp_path / "reading.codes"
    with pytest.raises(CodeFileError):
        write_codes(path, tm, word, codes)
    assert not path.exists()


# ==============================================================================
# Sum files
# ==============================================================================

def test_sensor_sums_are_read_in_order():
    reading = read_sums(CODES / "sensor_word27.sums")
    assert (reading.tm, reading.word, reading.frames, reading.sums) == (0, 27, 64, [45391, 45448])


def test_test_mode_sums():
    reading = read_sums(CODES / "testmode.sums")
    assert (reading.tm, reading.word, reading.frames, reading.sums) == (1, 27, 64, [32826, 32848])


@pytest.mark.parametrize("name", ["crlf.sums", "blank_line.sums", "blank_lines_crlf.sums"])
def test_sum_file_line_ends_and_trailing_blank_lines(name):
    reading = read_sums(CODES / name)
    assert (reading.tm, reading.word, reading.frames, reading.sums) == (0, 27, 64, [45391, 45448])


@pytest.mark.parametrize("frames, sums", [
    (1, [0, 1023]),
    (4, [4092]),
    (16, [8200, 8196, 8201]),
    (64, [65472, 0]),
])
def test_written_sum_file_reads_back(tmp_path, frames, sums):
    path = tmp_path / "reading.sums"
    write_sums(path, 1, 63, frames, sums)
    reading = read_sums(path)
    assert (reading.tm, reading.word, reading.frames, reading.sums) == (1, 63, frames, sums)


def test_missing_sum_file_fails(tmp_path):
    with pytest.raises(CodeFileError, match="no such sum file"):
        read_sums(tmp_path / "absent.sums")


@pytest.mark.parametrize("name", DAMAGED_SUMS)
def test_damaged_sum_file_fails(name):
    assert (CODES / name).is_file()
    with pytest.raises(CodeFileError):
        read_sums(CODES / name)


def test_blank_line_inside_a_sum_file_is_named():
    with pytest.raises(CodeFileError, match=":7: blank line"):
        read_sums(CODES / "blank_in_middle.sums")


def test_sum_range_follows_the_frames():
    # 4093 lies inside 0..65472 but beyond 4 x 1023
    with pytest.raises(CodeFileError, match="outside 0..4092"):
        read_sums(CODES / "sum_over_4_frames.sums")


@pytest.mark.parametrize("tm, word, frames, sums", [
    (2, 27, 64, [45440]),
    (0, 64, 64, [45440]),
    (0, -1, 64, [45440]),
    (0, 27, 64, [65473]),
    (0, 27, 16, [16368 + 1]),
    (0, 27, 64, [-1]),
    (0, 27, 64, []),
    (0, 27, 32, [22720]),
    (0, 27, 0, [0]),
    (0, 27, 64.0, [45440]),
    (0, 27, 64, [45440.5]),
    (0.0, 27, 64, [45440]),
])
def test_sum_writer_refuses_what_the_reader_would(tmp_path, tm, word, frames, sums):
    path = tmp_path / "reading.sums"
    with pytest.raises(CodeFileError):
        write_sums(path, tm, word, frames, sums)
    assert not path.exists()
