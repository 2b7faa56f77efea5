import shutil
import subprocess

import pytest

from test_scripts import run
from tavmeas.oppoint import extracted_names, instance, least_headroom, read_mos, read_show

SHOW = """m.xd2.xint.xpx.msky130_fd_pr__pfet_01v8:
    model              = xd2.xint.xpx:pshort_model.3
        vds               1.17865
      vdsat              0.148253
m.xd2.xbias.xn0t.msky130_fd_pr__nfet_01v8:
    model              = xd2.xbias.xn0t:nshort_model.26
        vds              0.104400
      vdsat              0.077000
m.xd2.xbias.xn0b.msky130_fd_pr__nfet_01v8:
    model              = xd2.xbias.xn0b:nshort_model.26
        vds            0.00721616
      vdsat              0.690031

m.xd4.xint.xmf.msky130_fd_pr__nfet_01v8_lvt:
    model              = xd4.xint.xmf:nlowvt_model.18
        vds             -0.5
      vdsat               0.2
"""

LISTING = """\t* headroom test

  7835 : vdd vdd 0    1.800000000000000e+00
  3015 : m.xd2.xint.xpx.msky130_fd_pr__pfet_01v8 d g s b xd2.xint.xpx:pshort_model l= 2 w= 14
  3015 : m.xd2.xbias.xn0t.msky130_fd_pr__nfet_01v8 d g s b xd2.xbias.xn0t:nshort_model l= 1 w= 8
  3015 : m.xd2.xbias.xn0b.msky130_fd_pr__nfet_01v8 d g s b xd2.xbias.xn0b:nshort_model l= 4 w= 8
  3968 : c.xd2.xint.xc.c1 xd2.vcap 0 c=    7.2e-12
  2274 : m.xd4.xint.xmf.msky130_fd_pr__nfet_01v8_lvt d g s b xd4.xint.xmf:nlowvt_model l= 6 w= 4.8
  2328 : .model xd4.xint.xmf:nlowvt_model.18 nmos level=54
"""


def test_show_and_listing_read():
    points = read_show(SHOW)
    assert len(points) == 4
    assert points["m.xd2.xbias.xn0t.msky130_fd_pr__nfet_01v8"] == {"vds": 0.1044, "vdsat": 0.077}
    names = read_mos(LISTING)
    assert names == list(points)[:3] + ["m.xd4.xint.xmf.msky130_fd_pr__nfet_01v8_lvt"]
    assert instance(names[0]) == "xd2.xint.xpx"


def test_least_headroom_skips_and_takes_magnitudes():
    points, devices = read_show(SHOW), read_mos(LISTING)
    margin, path = least_headroom(points, devices, ["*.xn0b"])
    assert path == "xd2.xbias.xn0t" and margin == pytest.approx(0.0274, abs=1e-6)
    margin, path = least_headroom(points, devices, ["*.xn0b", "*.xn0t"])
    assert path == "xd4.xint.xmf" and margin == pytest.approx(0.3, abs=1e-6)
    margin, path = least_headroom(points, devices)
    assert path == "xd2.xbias.xn0b" and margin < -0.6


@pytest.mark.parametrize("text, message", [
    ("", "no device"),
    ("        vds 0.1\n", "before any device"),
    (SHOW + "        vdsat      abc\n", "no number"),
    (SHOW.replace("      vdsat              0.077000", "      vdsat 0.077 0.078"), "does not parse"),
    (SHOW + "\n".join(SHOW.splitlines()[:4]), "twice"),
])
def test_show_refuses_bad_listings(text, message):
    with pytest.raises(ValueError, match=message):
        read_show(text)


def test_missing_device_fails():
    points = read_show(SHOW)
    devices = read_mos(LISTING) + ["m.xd6.xint.xmf.msky130_fd_pr__nfet_01v8_lvt"]
    with pytest.raises(ValueError, match="missing"):
        least_headroom(points, devices)
    assert least_headroom(points, devices, ["xd6.*"])[1] == "xd2.xbias.xn0b"
    with pytest.raises(ValueError, match="no vds"):
        least_headroom({name: {"vds": 1.0} for name in points}, read_mos(LISTING))
    with pytest.raises(ValueError, match="skipped"):
        least_headroom(points, read_mos(LISTING), ["*"])
    with pytest.raises(ValueError, match="no MOS"):
        read_mos("  7835 : vdd vdd 0 1.8\n")


def test_headroom_post(tmp_path):
    (tmp_path / "h.show").write_text(SHOW)
    (tmp_path / "h.listing").write_text(LISTING)
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    done = run(["benches/headroom_post.py", "h.show", "h.listing", "xd2"], {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == "least headroom in xd2.xbias.xn0t" and lines[1] == "headroom_mv = 27.40"
    done = run(["benches/headroom_post.py", "h.show", "h.listing", "xd4"], {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0 and done.stdout.endswith("headroom_mv = 300.00\n"), done.stderr
    # xd4 holds one device against three in xd2, as a listing cut short would
    for args, message in ((["h.show", "h.listing", "xd2", "xd4"], "different numbers"),
                          (["h.show", "h.listing", "xd6"], "no MOS device in xd6"),
                          (["absent.show", "h.listing", "xd2"], "cannot be read")):
        done = run(["benches/headroom_post.py", *args], {"SIGNOFF_DIR": str(tmp_path)})
        assert done.returncode != 0 and done.stdout == "" and message in done.stderr


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_listings_from_ngspice(tmp_path):
    (tmp_path / "op.sp").write_text(
        "* two level-1 devices inside a subcircuit\n"
        ".model nch nmos level=1 vto=0.5 kp=100u\n"
        ".subckt pair d g\nm1 d g 0 0 nch w=10u l=1u\nm2 g g 0 0 nch w=10u l=1u\n.ends pair\n"
        "vdd vdd 0 1.8\nig vdd g 20u\nrd vdd d 10k\nxp d g pair\n"
        ".control\nop\nset altshow\nlisting e > op.listing\nshow m : vds vdsat > op.show\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    points = read_show((tmp_path / "op.show").read_text())
    names = read_mos((tmp_path / "op.listing").read_text())
    assert sorted(names) == sorted(points) == ["m.xp.m1", "m.xp.m2"]
    # m2 is a diode at 20 uA: Vdsat = Vgs - Vto = sqrt(2 I / (kp W/L)) = 0.2 V, Vds = 0.7 V
    assert points["m.xp.m2"]["vdsat"] == pytest.approx(0.2, rel=1e-3)
    assert points["m.xp.m2"]["vds"] == pytest.approx(0.7, rel=1e-3)


SCHEMATIC = """.subckt pair a b vdd vss
xup a b r vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ switch
xdn r b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends pair
.subckt top a b vdd vss
xp a b vdd vss pair
.ends top
"""

EXTRACTED = """.subckt top a b vdd vss
X0 xp_r b vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=1
X1 xp_r b a vdd sky130_fd_pr__pfet_01v8 ad=0.72 pd=4.72 as=0.72 ps=4.72 w=2 l=0.5
X2 a b sky130_fd_pr__cap_mim_m3_1 l=7 w=7
.ends top
"""


def test_extracted_names_follow_model_size_and_nets():
    assert extracted_names(EXTRACTED, SCHEMATIC, "top") == {"x0": "xp.xdn", "x1": "xp.xup"}


def test_extracted_device_without_a_schematic_twin_raises():
    with pytest.raises(ValueError, match="matches no schematic device"):
        extracted_names(EXTRACTED.replace("w=1 l=1", "w=1 l=2"), SCHEMATIC, "top")


def test_schematic_netlist_gives_no_names():
    assert extracted_names(SCHEMATIC, SCHEMATIC, "top") == {}
