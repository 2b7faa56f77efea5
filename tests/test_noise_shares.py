import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

MF = "m.xdut.xint.xmf.msky130_fd_pr__nfet_01v8_lvt"
LVT = "msky130_fd_pr__pfet_01v8"

# name below the plot's prefix: value. MF 3, GM1 two devices of 2 (power 8 < 9, amplitude 4 > 3),
# the lead resistor 1.5 and 1 in two pieces (3.25) against the bench source 1.7 (2.89).
DEVICES = {
    MF: 3.0, MF + ".id": 2.9, MF + ".1overf": math.sqrt(9 - 2.9 ** 2),
    f"m.xdut.xgm1.x20.{LVT}": 2.0, f"m.xdut.xgm1.x20.{LVT}.id": 2.0,
    f"m.xdut.xgm1.x25.{LVT}": 2.0, f"m.xdut.xgm1.x25.{LVT}.1overf": 2.0,
    "r.xdut.xint.xrz.rbody": 1.5, "r.xdut.xint.xrz.rbody_thermal": 1.5,
    "r.xdut.xint.xrz.rhead": 1.0, "r.xdut.xint.xrz.rhead_thermal": 1.0,
    f"m.xi0.xout.{LVT}": 1.7, f"m.xi0.xout.{LVT}.id": 1.7,
    "d.xpd.xjunction.dsky130_fd_pr__photodiode": 0.0,
    "d.xpd.xjunction.dsky130_fd_pr__photodiode_id": 0.0,
    "rrng": 0.0, "rrng_thermal": 0.0,
}
POWER = 9 + 8 + 3.25 + 2.89


def integrated(scale=1e-6):
    names = [f"v(onoise_total.{name})" if name.startswith("m.") else f"v(onoise_total_{name})"
             for name in DEVICES]
    names.append("v(onoise_total)")
    columns = [np.array([value * scale]) for value in DEVICES.values()]
    columns.append(np.array([math.sqrt(POWER) * scale]))
    return names, columns


def spectrum():
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    names += [f"onoise.{name}" if name.startswith("m.") else f"onoise_{name}" for name in DEVICES]
    columns = [np.array([1e5]), np.array([2 * math.sqrt(POWER) * 1e-12]), np.array([math.sqrt(POWER) * 1e-9])]
    columns += [np.array([value * 1e-9]) for value in DEVICES.values()]
    return names, columns


def run(*args):
    return subprocess.run([sys.executable, "scripts/noise_shares.py", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def table(stdout):
    rows = {}
    order = []
    for line in stdout.split("\n\n")[0].splitlines()[1:]:
        words = line.rsplit(None, 3 if "input" in stdout.splitlines()[0] else 2)
        rows[words[0].strip()] = [float(word) for word in words[1:]]
        order.append(words[0].strip())
    return order, rows


def test_blocks_in_order_of_power(write_raw):
    path = write_raw("noise.raw", *integrated(), plotname="Integrated Noise")
    done = run(path)
    assert done.returncode == 0, done.stderr
    order, rows = table(done.stdout)
    assert order[:4] == ["MF", "GM1", "lead resistor", "bench sources and load"]
    assert rows["MF"][0] == pytest.approx(100 * 9 / POWER, abs=0.05)
    assert rows["lead resistor"][1] == pytest.approx(math.sqrt(3.25), rel=1e-3)
    assert rows["total"] == pytest.approx([100.0, math.sqrt(POWER)], rel=1e-3)
    devices = done.stdout.split("\n\n")[1].splitlines()
    assert devices[1].split()[0] == "xdut.xint.xmf" and devices[2].split()[0] in ("xdut.xgm1.x20", "xdut.xgm1.x25")


def test_spectrum_gives_input_referred_shares(write_raw):
    path = write_raw("noise.raw", *spectrum(), plotname="Noise Spectral Density Curves")
    done = run(path)
    assert done.returncode == 0, done.stderr
    order, rows = table(done.stdout)
    assert order[0] == "MF"
    assert rows["MF"][1] == pytest.approx(3.0, rel=1e-3)
    assert rows["MF"][2] == pytest.approx(2 * 3.0, rel=1e-3)
    assert rows["total"][2] == pytest.approx(2 * math.sqrt(POWER), rel=1e-3)


def test_fails_on_missing_cut_or_partial_plot(write_raw, tmp_path):
    assert run(tmp_path / "absent.raw").returncode != 0
    good = write_raw("noise.raw", *integrated(), plotname="Integrated Noise")
    (tmp_path / "cut.raw").write_bytes(good.read_bytes()[:-20])
    done = run(tmp_path / "cut.raw")
    assert done.returncode != 0 and done.stdout == "" and done.stderr
    (tmp_path / "garbled.raw").write_bytes(b"Title: x\nPlotname: y\nno header here\n")
    assert run(tmp_path / "garbled.raw").returncode != 0
    totals_only = write_raw("totals.raw", ["v(onoise_total)"], [np.array([1e-6])])
    assert run(totals_only).returncode != 0
    names, columns = integrated()
    columns[-1] = columns[-1] * 2
    assert run(write_raw("short.raw", names, columns)).returncode != 0
