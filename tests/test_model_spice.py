# ------------------------------------------------------------------------------
# test_model_spice.py    block-run decks, logs and their failures
# ------------------------------------------------------------------------------

import pathlib

import pytest

from model import blocks, spice

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "model"


@pytest.fixture
def setting(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    folder = tmp_path / "run"
    folder.mkdir()
    return spice.Setting(corner="tt", vdd=1.8, temp=27.0, vref=1.0, seed=None,
                         header=header, netlist=netlist, folder=folder)


def run_case(setting, name, expect=()):
    return spice.run(setting, name, (CASES / f"{name}.sp").read_text(), expect=expect)


# ==============================================================================
# Logs
# ==============================================================================

def test_garbled_figure_raises():
    with pytest.raises(spice.SimulationError, match="unparsed"):
        spice.parse_figures((CASES / "garbled_figure.out").read_text())


def corner_plan():
    codes = {(1.8, 30): 709, (1.8, 0): 764, (1.8, 70): 633}
    return blocks.search_plan(1.8, [1.8], codes, blocks.SEARCH_CORNER)


def test_offset_search_without_a_temperature_raises(setting, monkeypatch):
    log = (CASES / "offset_missing.out").read_text()
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: spice.parse_figures(log))
    with pytest.raises(spice.SimulationError, match="no offset"):
        blocks.search_offsets(setting, corner_plan())


def test_offset_search_reads_every_temperature(setting, monkeypatch):
    log = (CASES / "garbled_figure.out").read_text().replace("-1.5y375", "-1.59375")
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: spice.parse_figures(log))
    offsets = blocks.search_offsets(setting, corner_plan())
    assert offsets == pytest.approx([-1.45312e-3, -1.71875e-3, -1.59375e-3])


def test_search_plan_centres_each_search():
    codes = {(supply, temp): 700 + temp for supply in (1.7, 1.8, 1.9) for temp in (30, 0, 70)}
    plan = blocks.search_plan(1.8, [1.7, 1.8, 1.9], codes, blocks.SEARCH_MISMATCH,
                              testmode_code=512)
    rows = [(item.supply, item.temp_c, item.code, item.centre, item.window_mv, item.steps)
            for item in plan]
    wide, near, supply = (24, 11), (2, 7), (1, 6)
    assert rows == [(1.8, 30, 730, -1, *wide), (1.8, 0, 700, 0, *near),
                    (1.8, 70, 770, 0, *near), (1.8, 30, 512, 0, *near),
                    (1.7, 30, 730, 0, *supply), (1.9, 30, 730, 0, *supply)]


def test_offset_points_take_the_dac_error_off(setting, monkeypatch):
    # bit 9 half an LSB heavy: both codes hold it, so each crossing sits
    # 0.5 LSB higher for the same comparator offset
    weights = [2 ** bit / 1024 for bit in range(10)]
    weights[9] = 512.5 / 1024
    dac = blocks.DacRun(steps=(), attenuation=0.98, weights=tuple(weights))
    plan = blocks.search_plan(1.8, [1.8], {(1.8, 30): 709}, blocks.SEARCH_CORNER,
                              testmode_code=512)
    monkeypatch.setattr(blocks, "search_offsets", lambda *args: [-1.0e-3, -0.5e-3])
    points = blocks.offset_points(setting, plan, dac)
    assert [point.code for point in points] == [709, 512]
    assert points[0].offset == pytest.approx(-1.0e-3 * 0.98 - 0.5 / 1024 * 0.98, rel=1e-9)
    assert points[1].offset == pytest.approx((-0.5e-3 - 0.5 / 1024) * 0.98, rel=1e-9)


def test_dac_weights_from_steps():
    steps = [0.98 * 2 ** bit / 1024 for bit in range(10)]
    run = blocks.dac_weights_from_steps(steps)
    assert run.attenuation == pytest.approx(0.98, rel=1e-12)
    assert run.weights == pytest.approx([2 ** bit / 1024 for bit in range(10)], rel=1e-12)
    with pytest.raises(spice.SimulationError):
        blocks.dac_weights_from_steps(steps[:9])


def test_operating_point_that_fell_back_to_a_transient_raises():
    log = "Note: Starting dynamic gmin stepping\nNote: Transient op started\nvbe = 0.7\n"
    with pytest.raises(spice.SimulationError, match="Transient op started"):
        spice.check_log(log, "sensor_dc")
    spice.check_log("Note: Dynamic gmin stepping completed\nvbe = 0.7\n", "sensor_dc")


def test_non_finite_figure_raises():
    with pytest.raises(spice.SimulationError):
        spice.parse_figures("noise_mv = nan\n")


# ==============================================================================
# Runs
# ==============================================================================

def test_run_returns_the_printed_figure(setting):
    figures = run_case(setting, "prints", expect=("attenuation",))
    assert figures["attenuation"] == pytest.approx(0.98)
    assert "num_threads=1" in (setting.folder / ".spiceinit").read_text()


def test_run_that_quits_raises(setting):
    with pytest.raises(spice.SimulationError, match="exited with 1"):
        run_case(setting, "quits")


def test_run_with_an_ngspice_error_raises(setting):
    with pytest.raises(spice.SimulationError, match="invalid"):
        run_case(setting, "missing_vector", expect=("attenuation",))


def test_run_without_its_figure_raises(setting):
    with pytest.raises(spice.SimulationError, match="no figure attenuation"):
        run_case(setting, "silent", expect=("attenuation",))


def test_missing_environment_raises(tmp_path):
    with pytest.raises(spice.SimulationError, match="SIGNOFF_HEADER"):
        spice.Setting.from_environment({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8",
                                        "SIGNOFF_TEMP": "27", "SIGNOFF_VREF": "1.0",
                                        "SIGNOFF_NETLIST": str(tmp_path),
                                        "SIGNOFF_DIR": str(tmp_path)})


# ==============================================================================
# Deck text
# ==============================================================================

def test_conversion_deck_takes_its_cells_from_the_netlist(setting):
    deck = spice.render("sensor_convert.sp", dict(spice.standard_values(setting), TEMP=70))
    assert "$ROOT" not in deck
    assert ".subckt thermo_top" in deck
    assert "sar_control_cosim.so" in deck
    for cell in spice.CELLS:
        assert f"{cell}.spice" not in [line.split()[-1] for line in deck.splitlines()
                                       if line.lower().startswith(".include")]
    includes = [line for line in deck.splitlines() if line.lower().startswith(".include")]
    assert includes == [f".include {setting.header}", f".include {setting.netlist}"]
    assert deck.count("\n.end\n") == 1 and ".temp 70" in deck


def test_fixture_deck_drops_the_leaf_includes(setting):
    values = dict(spice.standard_values(setting), SUPPLIES="1.8", TEMP_REFERENCE=30,
                  WORDS="27", TABLE_WORDS="0 27", TEMP_START=0, TEMP_STOP=70, TEMP_STEP=10)
    deck = spice.render("sensor_dc.sp", values)
    assert "xsensor" in deck and "reference.spice" not in deck
    assert not spice.PLACEHOLDER.search(deck)


def test_unfilled_placeholder_raises(setting):
    with pytest.raises(spice.SimulationError, match="@SUPPLIES@"):
        spice.render("sensor_dc.sp", spice.standard_values(setting))
