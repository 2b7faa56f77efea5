"""The Verilog-A model on its own, with ideal sources: DC gain, power-down and the range pin."""

import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

DECK = """* tavsqrtfilter model alone
.model tsf tavsqrtfilter
vdd vdd 0 1.8
vpd pd 0 {pd}
vrng rng 0 {rng}
vb vb 0 1.8
ri0 vb i0 275k
iin iin 0 dc {iin} ac 1
vout out 0 0.9
n1 iin out i0 rng pd vdd 0 tsf
.control
pre_osdi {osdi}
op
print i(vout) i(vdd)
ac dec 40 1k 100meg
let gain = abs(i(vout))
meas ac g0 find gain at=1k
let third = 0.70711*g0
meas ac fc when gain=third
.endc
.end
"""


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    target = tmp_path_factory.mktemp("model") / "tavsqrtfilter.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "tavsqrtfilter.va"), "-o", str(target)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and target.exists(), done.stdout + done.stderr
    return target


def simulate(osdi, tmp_path, pd=0, rng=0, iin="4u"):
    deck = tmp_path / "model.sp"
    deck.write_text(DECK.format(pd=pd, rng=rng, iin=iin, osdi=osdi))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = dict(re.findall(r"^(\S+)\s+=\s+(\S+)", done.stdout, re.M))
    assert "failed" not in done.stdout, done.stdout
    return {name: float(value) for name, value in figures.items()}


def test_unity_gain_and_cutoff(osdi, tmp_path):
    fast = simulate(osdi, tmp_path)
    slow = simulate(osdi, tmp_path, rng=1.8)
    assert -fast["i(vout)"] == pytest.approx(4e-6, rel=1e-3)
    assert fast["g0"] == pytest.approx(1, rel=1e-3)
    assert 600e3 < fast["fc"] < 1400e3
    assert fast["fc"] / slow["fc"] == pytest.approx(4, rel=0.1)


def test_power_down(osdi, tmp_path):
    off = simulate(osdi, tmp_path, pd=1.8, iin="0")
    assert abs(off["i(vout)"]) < 1e-9 and abs(off["i(vdd)"]) < 1e-9


def test_model_card_gives_every_parameter():
    sys.path.insert(0, str(ROOT / "model"))
    import fit

    params = {"beta": 180.5e-6, "vth": 0.4175, "nslope": 1.393, "kslope": 1.046, "ioff_ratio": 0.5427}
    source = (ROOT / "model" / "tavsqrtfilter.va").read_text()
    card = fit.model_card(params, "tt", source).splitlines()
    assert card[0].startswith("* ") and "model/fit.py" in card[0] and "tt" in card[0]
    assert card[1] == ".model tavsqrtfilter_model tavsqrtfilter"
    assert all(line.startswith("+ ") for line in card[2:])
    given = dict(word.split("=") for line in card[2:] for word in line[2:].split())
    assert {name: float(given[name]) for name in params} == pytest.approx(params, rel=1e-5)
    declared = set(re.findall(r"parameter real (\w+)", source))
    assert set(given) == declared
    assert float(given["vout_knee"]) == pytest.approx(0.1)
