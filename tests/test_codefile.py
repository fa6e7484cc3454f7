# ------------------------------------------------------------------------------
# test_codefile.py    tester code files, good and damaged
# ------------------------------------------------------------------------------

import pathlib

import pytest

from trim.codefile import CodeFileError, read_codes, write_codes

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
    "blank_line.codes",
    "fields_swapped.codes",
    "binary_byte.codes",
    "no_frames.codes",
    "extra_code.codes",
    "code_1024.codes",
    "code_negative.codes",
    "word_64.codes",
    "tm_2.codes",
]


def test_sensor_reading_is_read_in_order():
    reading = read_codes(CODES / "sensor_word27.codes")
    assert (reading.tm, reading.word, reading.codes) == (0, 27, [712, 711, 712, 713])


def test_test_mode_reading():
    reading = read_codes(CODES / "testmode.codes")
    assert (reading.tm, reading.word, reading.codes) == (1, 27, [514, 513, 513])


def test_line_ends_of_either_kind():
    reading = read_codes(CODES / "crlf.codes")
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
