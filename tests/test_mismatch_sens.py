import math

import pytest

from scripts import mismatch_sens

CELLS = """
.subckt pair a b vdd vss
xn a a vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ diode
xp b
+ a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 mult=2
rload b vss 1k
.ends pair
.subckt top in out vdd vss
xone in out vdd vss pair
xtwo in out vdd vss pair
.ends top
xfast in out vdd 0 top
xslow in out vdd 0 top
"""
CONSTANTS = {"nfet_01v8": 4e-3, "pfet_01v8": 8e-3}


def sources():
    cells, top = mismatch_sens.parse(mismatch_sens.joined(CELLS))
    return mismatch_sens.gate_sources(cells, top, CONSTANTS)


def test_every_mos_under_the_fast_instance_gets_a_gate_source():
    texts, found = sources()
    assert [name for name, _path, _sigma in found] == [
        "v.xfast.xone.vmmxn", "v.xfast.xone.vmmxp", "v.xfast.xtwo.vmmxn", "v.xfast.xtwo.vmmxp"]
    assert "xn a mm_xn vss vss sky130_fd_pr__nfet_01v8" in texts["pair"]
    assert "vmmxn mm_xn a dc 0" in texts["pair"]
    assert "rload b vss 1k" in texts["pair"]


def test_sigma_follows_area_and_mult():
    _texts, found = sources()
    sigma = {path: value for _name, path, value in found}
    assert sigma["xfast.xone.xn"] == pytest.approx(4e-3 / math.sqrt(8))
    assert sigma["xfast.xone.xp"] == pytest.approx(8e-3 / math.sqrt(32))


def test_shares_scale_with_the_step_and_sigma():
    _texts, found = sources()
    # a 2 mV step that lifts the gain by 1 % is a slope of 5 per volt; times sigma 1.41 mV
    gains = {"nominal": 2.0}
    gains.update({name: 2.0 for name, _path, _sigma in found})
    gains[found[0][0]] = 2.0 * (1 + 0.5 * mismatch_sens.STEP / 1e-3 * 0.01)
    variance, shares = mismatch_sens.linear_shares([gains], found)
    part = 0.5 * 0.01 / 1e-3 * 4e-3 / math.sqrt(8)
    assert shares[0] == (pytest.approx(part), "xfast.xone.xn")
    assert variance == pytest.approx(part ** 2)


def test_a_source_with_no_gain_fails():
    _texts, found = sources()
    with pytest.raises(RuntimeError):
        mismatch_sens.linear_shares([{"nominal": 1.0}], found)


def test_a_run_with_samples_is_refused(tmp_path):
    (tmp_path / "run.sp").write_text(".param MC_MM_SWITCH=1\n.include cells.spice\n")
    (tmp_path / "cells.spice").write_text(CELLS)
    with pytest.raises(ValueError):
        mismatch_sens.main([str(tmp_path)])


def test_kit_without_constants_fails(tmp_path):
    folder = tmp_path / "sky130A/libs.tech/combined/continuous"
    folder.mkdir(parents=True)
    (folder / "models_global.spice").write_text("* nothing here\n")
    with pytest.raises(ValueError):
        mismatch_sens.matching_constants(tmp_path)
