"""The section's Verilog-A model with ideal sources, and the parts of its fit that need no kit."""

import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import fit_biquad  # noqa: E402

DECK = """* tavsqrtbiquad model alone
.model tsb tavsqrtbiquad
vdd vdd 0 1.8
vpd pd 0 {pd}
vrng rng 0 {rng}
vb vb 0 1.8
ri0 vb i0 275k
iin iin 0 dc {iin} ac 1
vout out 0 0.9
n1 iin out i0 rng pd vdd 0 tsb
.control
pre_osdi {osdi}
op
print i(vout) i(vdd)
ac dec 40 1k 100meg
let gain = abs(i(vout))
meas ac g0 find gain at=1k
let third = 0.70711*g0
meas ac fc when gain=third
let double = 2*fc
meas ac g2 find gain at=double
.endc
.end
"""


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    target = tmp_path_factory.mktemp("biquad") / "tavsqrtbiquad.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "tavsqrtbiquad.va"), "-o", str(target)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and target.exists(), done.stdout + done.stderr
    return target


def simulate(osdi, tmp_path, pd=0, rng=0, iin="4u"):
    deck = tmp_path / "biquad.sp"
    deck.write_text(DECK.format(pd=pd, rng=rng, iin=iin, osdi=osdi))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "failed" not in done.stdout, done.stdout
    return {name: float(value) for name, value in re.findall(r"^(\S+)\s+=\s+(\S+)", done.stdout, re.M)}


def test_unity_gain_and_second_order_cutoff(osdi, tmp_path):
    fast = simulate(osdi, tmp_path)
    slow = simulate(osdi, tmp_path, rng=1.8)
    assert -fast["i(vout)"] == pytest.approx(4e-6, rel=1e-3)
    assert fast["g0"] == pytest.approx(1, rel=1e-3)
    assert 600e3 < fast["fc"] < 1400e3
    assert fast["fc"] / slow["fc"] == pytest.approx(4, rel=0.15)
    # a first-order section would lose 7 dB an octave past its cutoff, this one at least 12
    assert 20 * np.log10(fast["g0"] / fast["g2"]) > 12


def test_power_down(osdi, tmp_path):
    off = simulate(osdi, tmp_path, pd=1.8, iin="0")
    assert abs(off["i(vout)"]) < 1e-9 and abs(off["i(vdd)"]) < 1e-9


def test_model_card_gives_every_parameter():
    source = (ROOT / "model" / "tavsqrtbiquad.va").read_text()
    params = {"beta": 180.5e-6, "cint_a": 8.1e-12, "rlead_b": 24.6e3}
    card = fit.model_card(params, "ss_cold", source, module="tavsqrtbiquad", script="model/fit_biquad.py")
    lines = card.splitlines()
    assert "model/fit_biquad.py" in lines[0] and "ss_cold" in lines[0]
    assert lines[1] == ".model tavsqrtbiquad_model tavsqrtbiquad"
    given = dict(word.split("=") for line in lines[2:] for word in line[2:].split())
    assert set(given) == set(re.findall(r"parameter real (\w+)", source))
    assert {name: float(given[name]) for name in params} == pytest.approx(params, rel=1e-5)


def test_each_integrator_has_the_whole_network():
    source = (ROOT / "model" / "tavsqrtbiquad.va").read_text()
    declared = set(re.findall(r"parameter real (\w+)", source))
    for integrator in fit_biquad.INTEGRATORS:
        assert {f"{name}_{integrator}" for name in fit.NETWORK} <= declared
    assert not set(fit.NETWORK) & declared


def test_network_fit_finds_a_ladder():
    freq = np.geomspace(10e3, 20e6, 121)
    s = 2j * np.pi * freq
    cpar, router, cmid, rlead, cint, rswitch, rbank, cbank = 0.4e-12, 2.9e3, 0.35e-12, 24e3, 4.2e-12, 315, 6e3, 14e-12

    def ladder(bank):
        plate = 1 / (rlead + 1 / (s * cint))
        tap = s * cmid + plate + (1 / (rswitch + rbank + 1 / (s * cbank)) if bank else 0)
        zm = 1 / (1 + router * tap)
        zc = zm / (1 + s * rlead * cint)
        p3c = zm / (1 + s * (rswitch + rbank) * cbank) if bank else 0 * zm
        return dict(y=s * cpar + (1 - zm) / router, zm=zm, zc=zc, bank=p3c)

    found = fit.network_fit(freq, ladder(False), ladder(True))
    expected = dict(cpar=cpar, router=router, cmid=cmid, rlead=rlead, cint=cint, rbank=rswitch + rbank, cbank=cbank)
    assert {name: found[name] for name in expected} == pytest.approx(expected, rel=1e-6)
    assert found["rms"] < 1e-9


def test_sizes_from_the_cell_and_the_subcircuit():
    netlist = """* cells
.subckt integrator iin iz2 iout nin zp c1 c2 s1z s1x s2z s2x zn rng vdd vss nb pb pd hold zref cpl tw waking
+ params: c_side=52.4 lead_len=7.3 bank_side=56.91 bank_lead_len=7.3 outer_lead_len=0.5
.ends integrator
"""
    section = """.subckt tavsqrtbiquad iin iout i0 rng pd vdd vss
* xa is A
xa iin az2 vss anin acap vss vss as1z as1x as2z as2x azn rng vdd vss nb pb pd holda anin bin tw wakinga integrator
+ c_side=61.2 lead_len=1  $ short leads
xb bin bz2 iout bnin bcap bz2 az2 bs1z bs1x bs2z bs2x bzn rng vdd vss nb pb pd holdb anin vss tw wakingb integrator
+ c_side=43.3 lead_len=24 bank_side=47.8 bank_lead_len=24 outer_lead_len=2
.ends tavsqrtbiquad
"""
    defaults = fit_biquad.integrator_defaults(netlist)
    assert defaults == {"c_side": 52.4, "lead_len": 7.3, "bank_side": 56.91, "bank_lead_len": 7.3,
                        "outer_lead_len": 0.5}
    sizes = fit_biquad.section_sizes(section, defaults)
    assert sizes["a"] == {"c_side": 61.2, "lead_len": 1, "bank_side": 56.91, "bank_lead_len": 7.3,
                          "outer_lead_len": 0.5}
    assert sizes["b"]["lead_len"] == 24 and sizes["b"]["outer_lead_len"] == 2
    with pytest.raises(fit.RunError, match="xb"):
        fit_biquad.section_sizes(section.replace("xb ", "xc "), defaults)


def test_the_committed_section_has_both_integrators():
    sizes = fit_biquad.section_sizes(fit_biquad.SECTION_CELL.read_text(), {})
    assert set(sizes) == set(fit_biquad.INTEGRATORS)
    assert all(len(values) == len(fit_biquad.SIZES) for values in sizes.values())


def body(deck):
    return [line for line in deck.splitlines()[1:] if not line.startswith(".include")]


def inlined(name):
    """benches/bq_ac_<name>.sp with its own includes dropped and benches/bq_ac.inc written in."""
    shared = (ROOT / "benches" / "bq_ac.inc").read_text().splitlines()
    lines = []
    for line in (ROOT / "benches" / f"bq_ac_{name}.sp").read_text().splitlines()[1:]:
        if line == ".include bq_ac.inc":
            lines += shared
        elif not line.startswith(".include"):
            lines.append(line)
    return lines


@pytest.mark.parametrize("name, level", [("fast", "0"), ("slow", "{vdd}")])
def test_section_ac_keeps_the_bench_recipe(name, level):
    bench = (ROOT / "benches" / f"bq_ac_{name}.sp").read_text().splitlines()
    deck = fit_biquad.section_ac_deck(["header.spice", "cells.spice"], "ac.txt", name)
    assert deck.splitlines()[0] == bench[0]
    assert deck.splitlines()[1:3] == [".include header.spice", ".include cells.spice"]
    expected = [line.replace(fit_biquad.BENCH_WRITE, "wrdata ac.txt i(vout)") for line in inlined(name)]
    assert body(deck) == expected
    lines = body(deck)
    # one section on its range, one operating point with no transient fallback, no restarts
    assert f"vrng rngset 0 {level}" in lines
    assert sum(line.startswith("x") and line.endswith(" tavsqrtbiquad") for line in lines) == 1
    assert [line.split()[4] for line in lines if line.startswith("optran ")] == ["0"]
    assert lines.count("op") == 1
    assert not any(line.startswith(("alter ", "foreach ", ".nodeset", ".options")) for line in lines)
    assert "wrdata ac.txt i(vout)" in lines and not any(line.startswith("write ") for line in lines)


def test_section_ac_reads_the_supply_after_its_operating_point():
    lines = body(fit_biquad.section_ac_deck([], "ac.txt", "fast", supply=True))
    op = lines.index("op")
    assert lines[op + 1:op + 3] == ["let supply = -i(vdd)", 'echo "supply = $&supply"']
    assert not any("supply" in line for line in body(fit_biquad.section_ac_deck([], "ac.txt", "fast")))


def test_section_ac_decks_one_a_range():
    decks = fit_biquad.section_ac_decks(["h.spice"], "transistor_ac")
    assert list(decks) == ["fast", "slow"]
    for name, (deck, data, text) in decks.items():
        assert (deck, data) == (f"transistor_ac_{name}", f"transistor_ac_{name}.txt")
        assert f"wrdata transistor_ac_{name}.txt i(vout)" in text.splitlines()
    assert "vrng rngset 0 0" in decks["fast"][2].splitlines()
    assert "vrng rngset 0 {vdd}" in decks["slow"][2].splitlines()


def test_section_ac_scales_with_the_current():
    nominal = body(fit_biquad.section_ac_deck([], "ac.txt", "fast"))
    half = body(fit_biquad.section_ac_deck([], "ac.txt", "fast", current=2e-6))
    start = half.index(".subckt tuning_set i0 vb")
    assert half[start + 1] == "iref ref 0 2e-06" and half[start + 4] == ".ends tuning_set"
    rest = half[:start] + half[start + 5:]
    assert [line for line in rest if line not in nominal] == ["xi0 i0 vb tuning_set", "iin iin 0 dc 2u ac 1"]
    back = {"xi0 i0 vb tuning_set": "xi0 i0 vb tuning_source", "iin iin 0 dc 2u ac 1": "iin iin 0 dc 4u ac 1"}
    assert [back.get(line, line) for line in rest] == nominal
    assert not any("tuning_source" in line for line in half)
    odd = body(fit_biquad.section_ac_deck([], "ac.txt", "slow", current=11.3e-6))
    assert "iin iin 0 dc 11.3u ac 1" in odd and "iref ref 0 1.13e-05" in odd


@pytest.fixture
def bench_copy(tmp_path, monkeypatch):
    """The section's ac bench copied to tmp_path, where the fit reads it."""
    for name in ("bq_ac_fast.sp", "bq_ac_slow.sp", "bq_ac.inc"):
        (tmp_path / name).write_text((ROOT / "benches" / name).read_text())
    monkeypatch.setattr(fit_biquad, "BENCH_SHARED", tmp_path / "bq_ac.inc")
    monkeypatch.setattr(fit_biquad, "section_bench", lambda name: tmp_path / f"bq_ac_{name}.sp")
    fit_biquad.section_ac_deck([], "ac.txt", "fast")
    return tmp_path


@pytest.mark.parametrize("file, old, new, message", [
    ("bq_ac.inc", "write bq_ac.raw i(vout)", "write bq_ac.raw v(a)", "write bq_ac.raw i\\(vout\\)"),
    ("bq_ac.inc", "\nop\n", "\nop\nop\n", "'op' is there 2 times"),
    ("bq_ac.inc", "iin iin 0 dc 4u ac 1", "iin iin 0 dc 5u ac 1", "iin iin 0 dc 4u"),
    ("bq_ac.inc", "xi0 i0 vb tuning_source", "xi0 i0 vb tuning_src", "tuning_source"),
    ("bq_ac.inc", "vdd vdd 0 {vdd}", ".include other.inc\nvdd vdd 0 {vdd}", "include of its own"),
    ("bq_ac_fast.sp", "vrng rngset 0 0", "vrng rngset 0 {vdd}", "bq_ac_fast.sp: 'vrng rngset 0 0'"),
    ("bq_ac_fast.sp", ".include bq_ac.inc", ".include bq_ac2.inc", "bq_ac_fast.sp: '.include bq_ac.inc'"),
])
def test_a_garbled_bench_is_an_error(bench_copy, file, old, new, message):
    path = bench_copy / file
    assert path.read_text().count(old) == 1
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(fit.RunError, match=message):
        fit_biquad.section_ac_deck([], "ac.txt", "fast")


def test_a_missing_bench_is_an_error(bench_copy):
    (bench_copy / "bq_ac_slow.sp").unlink()
    with pytest.raises(OSError):
        fit_biquad.section_ac_decks([], "ac")


FAILED_OP = """* no operating point
vdd vdd 0 1.8
r1 vdd 0 1k
b1 a 0 i = 1 + v(a)*v(a)
.control
{optran}
op
let supply = -i(vdd)
echo "supply = $&supply"
ac dec 10 1k 1meg
wrdata ac.txt v(a)
.endc
.end
"""


def test_an_operating_point_that_fails_stops_the_run(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    optran = next(line for line in (ROOT / "benches" / "bq_ac.inc").read_text().splitlines()
                  if line.startswith("optran "))
    with pytest.raises(fit.RunError):
        fit.run_deck(tmp_path, "failed", FAILED_OP.format(optran=optran), ["ac.txt"])
    error = fit_biquad.section_failure("failed", (tmp_path / "failed.log").read_text())
    assert error is not None and str(error).startswith("failed: no operating point")


def test_section_failure_reads_the_log():
    flag = "bq_ac: a wake flag is not set at the operating point\nError: no such vector"
    assert str(fit_biquad.section_failure("x_fast", flag)) == "x_fast: a wake flag is not set at the operating point"
    assert fit_biquad.section_failure("x_fast", "Error: something else") is None


def fake_runs(monkeypatch, supplies, failing=None):
    """run_deck standing in for ngspice: each range's data, a first-order response at 1 MHz, and its log."""
    freq = np.geomspace(1e3, 1e8, 201)
    response = 1 / (1 + 1j * freq / 1e6)
    ran = []

    def run_deck(workdir, name, text, outputs):
        ran.append(name)
        range_name = name.rsplit("_", 1)[1]
        assert f"wrdata {outputs[0]} i(vout)" in text and 'echo "supply = $&supply"' in text
        if name == failing:
            (workdir / f"{name}.log").write_text("op simulation(s) aborted\n")
            raise fit.RunError(f"{name}: ngspice exit 1")
        (workdir / f"{name}.log").write_text("".join(f"supply = {value}\n" for value in supplies[range_name]))
        np.savetxt(workdir / outputs[0], np.column_stack([freq, response.real, response.imag]))

    monkeypatch.setattr(fit_biquad, "run_deck", run_deck)
    return ran


def test_transistor_runs_give_each_range_and_its_supply(tmp_path, monkeypatch):
    ran = fake_runs(monkeypatch, {"fast": ["2.5e-05"], "slow": ["2.7e-05"]})
    env = dict(workdir=tmp_path, header="h.spice", netlist="n.spice")
    responses, supplies = fit_biquad.run_transistors(env)
    assert ran == ["transistor_ac_fast", "transistor_ac_slow"]
    assert supplies == {"fast": 2.5e-5, "slow": 2.7e-5}
    assert fit.cutoff(*responses["slow"]) == pytest.approx(1e6, rel=0.02)


@pytest.mark.parametrize("supplies, failing, message", [
    ({"fast": ["2.5e-05"], "slow": ["2.7e-05"]}, "transistor_ac_slow", "transistor_ac_slow: no operating point"),
    ({"fast": ["2.5e-05"], "slow": []}, None, "transistor_ac_slow: 0 supply currents"),
    ({"fast": ["2.5e-05", "2.6e-05"], "slow": ["2.7e-05"]}, None, "transistor_ac_fast: 2 supply currents"),
])
def test_transistor_runs_that_fail_are_errors(tmp_path, monkeypatch, supplies, failing, message):
    fake_runs(monkeypatch, supplies, failing)
    with pytest.raises(fit.RunError, match=message):
        fit_biquad.run_transistors(dict(workdir=tmp_path, header="h.spice", netlist="n.spice"))


def test_section_supply_takes_the_state_currents_off():
    fit_result = {"params": {"iref0": 4e-6, "ioff_ratio": 0.5, "iped_ratio": 0.25, "beta": 1e-4, "idd_ratio": 9},
                  "networks": {integrator: {name: 1.0 for name in fit.NETWORK}
                               for integrator in fit_biquad.INTEGRATORS}}
    params = fit_biquad.section_params(fit_result, 30e-6)
    # two input diodes at 4 + 0.75 * 4 = 7 uA each leave 16 uA, four times I0
    assert params["idd_ratio"] == pytest.approx(4)
    assert params["beta"] == 1e-4 and params["cint_b"] == 1.0 and "cint" not in params


def test_peaking_reads_against_the_gain_at_1khz():
    freq = np.geomspace(1e3, 1e8, 201)
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * 1e6
    flat = 1 / (1 + s / (0.707 * w0) + (s / w0) ** 2)
    peaked = 1 / (1 + s / (2 * w0) + (s / w0) ** 2)
    assert fit_biquad.peaking_db(freq, flat) < 0.01
    assert fit_biquad.peaking_db(freq, peaked) == pytest.approx(20 * np.log10(2 / np.sqrt(1 - 1 / 16)), abs=0.05)
