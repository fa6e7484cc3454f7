# ------------------------------------------------------------------------------
# test_convert_reading.py    known answers of the make convert reading
# ------------------------------------------------------------------------------

import pathlib
import shutil

import pytest

from scripts.convert_reading import ReadingError, code_figure, figure, main, reading, run_log
from trim.codemap import load_map

CASES = pathlib.Path(__file__).resolve().parent / "cases"
LOGS = CASES / "convert"
THREE_POINTS = CASES / "maps" / "three_points.csv"


def signoff_folder(root, bench, run, log):
    """An output folder of signoff sim holding one run of bench."""
    folder = root / bench / "spec" / bench / run
    folder.mkdir(parents=True)
    shutil.copy(LOGS / log, folder / "run.log")
    return root / bench


# ==============================================================================
# Figures of a run log
# ==============================================================================

def test_figures_of_a_typical_run():
    assert figure(LOGS / "sensor.out", "vbe_v") == pytest.approx(0.6981657)
    assert figure(LOGS / "sensor.out", "ivdd") == pytest.approx(-4.512704e-06)
    assert code_figure(LOGS / "sensor.out") == 716
    assert code_figure(LOGS / "testmode.out") == 513


@pytest.mark.parametrize("log, message", [
    ("sensor_no_code.out", "no figure code"),
    ("sensor_code_nan.out", "not a finite number"),
    ("sensor_code_fraction.out", "no converter code"),
    ("sensor_code_1024.out", "no converter code"),
    ("sensor_code_twice.out", "different values"),
    ("testmode_cut.out", "no figure code"),
])
def test_damaged_code_fails(log, message):
    assert (LOGS / log).is_file()
    with pytest.raises(ReadingError, match=message):
        code_figure(LOGS / log)


@pytest.mark.parametrize("log", ["sensor_vbe_garbled.out", "sensor_vbe_empty.out"])
def test_garbled_vbe_fails(log):
    with pytest.raises(ReadingError, match="garbled"):
        figure(LOGS / log, "vbe_v")


def test_missing_log_fails(tmp_path):
    with pytest.raises(ReadingError, match="no such run log"):
        figure(tmp_path / "run.log", "code")


# ==============================================================================
# Reading
# ==============================================================================

def test_temperature_on_the_three_point_map():
    # 716 + 0.5 - (513 + 0.5 - 512) = 715, and 30 C less 9/54 of 30 C
    figures = reading(LOGS / "sensor.out", LOGS / "testmode.out", load_map(THREE_POINTS))
    assert figures["code"] == 716
    assert figures["offset_lsb"] == 1.5
    assert figures["temperature_c"] == pytest.approx(25.0)


def test_offset_needs_mid_scale():
    with pytest.raises(ReadingError, match="not half of VREF"):
        reading(LOGS / "sensor.out", LOGS / "testmode_quarter.out", load_map(THREE_POINTS))


def test_printed_lines(tmp_path, capsys):
    sensor = signoff_folder(tmp_path, "sensor_convert", "tt_temp_27", "sensor.out")
    testmode = signoff_folder(tmp_path, "adc_testmode", "tt_vin_frac_0.5", "testmode.out")
    assert main([str(sensor), str(testmode), "--map", str(THREE_POINTS)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "vbe_v = 0.698166",
        "code = 716",
        "offset_lsb = 1.5",
        "temperature_c = 25.00",
    ]


def test_damaged_run_exits_with_one(tmp_path, capsys):
    sensor = signoff_folder(tmp_path, "sensor_convert", "tt_temp_27", "sensor_no_code.out")
    testmode = signoff_folder(tmp_path, "adc_testmode", "tt_vin_frac_0.5", "testmode.out")
    assert main([str(sensor), str(testmode), "--map", str(THREE_POINTS)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no figure code" in captured.err


def test_two_runs_of_a_bench_fail(tmp_path):
    signoff_folder(tmp_path, "sensor_convert", "tt_temp_0", "sensor.out")
    folder = signoff_folder(tmp_path, "sensor_convert", "tt_temp_70", "sensor.out")
    with pytest.raises(ReadingError, match="2 runs of sensor_convert"):
        run_log(folder, "sensor_convert")


def test_no_run_fails(tmp_path):
    with pytest.raises(ReadingError, match="0 runs of adc_testmode"):
        run_log(tmp_path, "adc_testmode")
