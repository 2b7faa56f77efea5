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
.subckt integrator iin iz2 iout nin zp c1 c2 s1z s1x s2z s2x zn rng vdd vss nb pb pd hold zref cpl
+ params: c_side=52.4 lead_len=7.3 bank_side=56.91 bank_lead_len=7.3 outer_lead_len=0.5
.ends integrator
"""
    section = """.subckt tavsqrtbiquad iin iout i0 rng pd vdd vss
* xa is A
xa iin az2 vss anin acap vss vss as1z as1x as2z as2x azn rng vdd vss nb pb pd holda anin bin integrator
+ c_side=61.2 lead_len=1  $ short leads
xb bin bz2 iout bnin bcap bz2 az2 bs1z bs1x bs2z bs2x bzn rng vdd vss nb pb pd holdb anin vss integrator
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


def test_section_ac_keeps_the_bench_recipe():
    bench = (ROOT / "benches" / "bq_ac.sp").read_text()
    deck = fit_biquad.section_ac_deck(["header.spice", "cells.spice"], "ac.txt")
    assert deck.splitlines()[1:3] == [".include header.spice", ".include cells.spice"]
    expected = [line for line in bench.splitlines()[1:] if not line.startswith(".include")]
    expected = [line.replace(fit_biquad.BENCH_WRITE, "wrdata ac.txt i(voutf) i(vouts)") for line in expected]
    assert body(deck) == expected
    supplied = fit_biquad.section_ac_deck([], "ac.txt", supply=True)
    assert 'echo "supply_both = $&supply"' in supplied


def test_section_ac_scales_with_the_current():
    nominal = body(fit_biquad.section_ac_deck([], "ac.txt"))
    half = body(fit_biquad.section_ac_deck([], "ac.txt", current=2e-6))
    start = half.index(".subckt tuning_set i0 vb")
    assert half[start + 1] == "iref ref 0 2e-06" and half[start + 4] == ".ends tuning_set"
    scaled = [line for line in half[start + 5:] if line not in nominal]
    assert "iinf iinf 0 dc 2u ac 1" in scaled and "alter iinf dc = 2.05u" in scaled
    assert "let dc_fast = ($high_fast - i(voutf))/0.05u" in scaled
    assert any(line.startswith("foreach start 2.0005u 1.9995u") for line in scaled)
    assert "xi0f i0f vb tuning_set" in scaled
    assert any(line.startswith("optran ") and " 200u " in line for line in half)
    assert not any("tuning_source" in line for line in half)


def test_peaking_reads_against_the_gain_at_1khz():
    freq = np.geomspace(1e3, 1e8, 201)
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * 1e6
    flat = 1 / (1 + s / (0.707 * w0) + (s / w0) ** 2)
    peaked = 1 / (1 + s / (2 * w0) + (s / w0) ** 2)
    assert fit_biquad.peaking_db(freq, flat) < 0.01
    assert fit_biquad.peaking_db(freq, peaked) == pytest.approx(20 * np.log10(2 / np.sqrt(1 - 1 / 16)), abs=0.05)
