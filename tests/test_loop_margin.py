import pathlib
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "two_pole_loop.sp"


def run_case(tmp_path, g1=0.1e-3, cf=0.0, injections="1 2"):
    """The case deck with its parameters and includes set; returns {figure: value} and ngspice's output."""
    deck = CASE.read_text()
    deck = deck.replace(".param g1=0.1m cf=0", f".param g1={g1} cf={cf}")
    deck = deck.replace("set injections = ( 1 2 )", f"set injections = ( {injections} )")
    deck = deck.replace("../../benches/", f"{ROOT}/benches/")
    (tmp_path / "case.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value and name.strip().isidentifier():
            figures[name.strip()] = float(value)
    return figures, done.stdout


def margin(g1, cf=0.0):
    """Phase margin (deg) and crossover (MHz) of loop 1 from its nodal equations, T = -(Z12 + Z21)/(Z11 + Z22)."""
    f = np.logspace(4, 9, 200001)
    s = 2j * np.pi * f
    y1, ya, yb = 1 / 100e3 + s * 1e-12, 1 / 20e3 + s * 0.5e-12, 1 / 5e3 + s * 0.3e-12
    yf = s * cf
    # nodes n1, a, b with the break open: a current into a or b, and the voltages it gives
    t = np.empty_like(s)
    for k in range(len(f)):
        y = np.array([[y1[k] + yf[k], -yf[k], g1],
                      [-2e-3 - yf[k], ya[k] + yf[k], 0],
                      [0, 0, yb[k]]])
        z = np.linalg.inv(y)
        t[k] = -(z[1, 2] + z[2, 1]) / (z[1, 1] + z[2, 2])
    k = np.nonzero(np.diff(np.sign(np.abs(t) - 1)))[0][-1]
    return 180 + np.degrees(np.angle(t[k])), f[k] / 1e6


@pytest.mark.parametrize("cf", [0.0, 0.05e-12])
def test_margin_of_a_known_loop(tmp_path, cf):
    figures, output = run_case(tmp_path, cf=cf)
    pm, ugb = margin(0.1e-3, cf)
    assert figures["pm_first_deg"] == pytest.approx(pm, abs=0.1), output
    assert figures["ugb_first_mhz"] == pytest.approx(ugb, rel=0.01)
    pm_second, _ = margin(0.02e-3)
    assert figures["pm_second_deg"] == pytest.approx(pm_second, abs=0.1)
    assert f"least: first {figures['pm_first_deg']:.6g}" in output


def test_apart_loops_share_their_runs(tmp_path):
    alone, _ = run_case(tmp_path)
    together, _ = run_case(tmp_path, injections="1 1")
    assert together["pm_first_deg"] == pytest.approx(alone["pm_first_deg"], abs=1e-6)
    assert together["pm_second_deg"] == pytest.approx(alone["pm_second_deg"], abs=1e-6)


def test_a_loop_that_never_crosses_unity_has_no_margin(tmp_path):
    figures, output = run_case(tmp_path, g1=0.1e-6)
    assert "first: the loop gain never crosses unity" in output
    assert "pm_first_deg" not in figures
    assert "least: none" in output
