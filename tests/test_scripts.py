import json
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT


def run(args, env=None):
    return subprocess.run([sys.executable, *map(str, args)], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, **(env or {})}, timeout=120)


def sine_record(f0=100e3):
    time = np.linspace(0, 12.4 / f0, 24000)
    phase = 2 * math.pi * f0 * time
    return time, 4e-6 + 2e-6 * np.sin(phase) + 2e-8 * np.sin(3 * phase)


def test_thd_post_prints_one_figure(write_raw, tmp_path):
    time, iout = sine_record()
    write_raw("thd.raw", ["time", "i(vout)"], [time, iout])
    done = run(["benches/thd_post.py", "thd.raw", "i(vout)", "100e3"], {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    name, equals, value = done.stdout.strip().partition(" = ")
    assert done.stdout.count("\n") == 1 and name == "thd_db" and equals
    assert float(value) == pytest.approx(-40.0, abs=0.2)
    done = run(["benches/thd_post.py", "thd.raw", "I(VOUT)", "100e3", "5"], {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0 and float(done.stdout.split("=")[1]) == pytest.approx(-40.0, abs=0.2)


@pytest.mark.parametrize("args", [
    ["absent.raw", "i(vout)", "100e3"],
    ["thd.raw", "i(vin)", "100e3"],
    ["thd.raw", "i(vout)", "1e3"],
    ["cut.raw", "i(vout)", "100e3"],
])
def test_thd_post_fails_without_a_figure(write_raw, tmp_path, args):
    time, iout = sine_record()
    path = write_raw("thd.raw", ["time", "i(vout)"], [time, iout])
    (tmp_path / "cut.raw").write_bytes(path.read_bytes()[:-100])
    done = run(["benches/thd_post.py", *args], {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0 and done.stdout == "" and done.stderr


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_thd_post_on_ngspice_output(tmp_path):
    (tmp_path / "thd.sp").write_text(
        "* thd of a b-source with 1% third harmonic\n"
        "bout out 0 i = 4u + 2u*sin(2*pi*100k*time) + 20n*sin(6*pi*100k*time)\n"
        "rl out 0 1k\n"
        ".control\nset filetype=binary\ntran 20n 100u\nwrite thd.raw v(out)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "thd.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    done = run(["benches/thd_post.py", "thd.raw", "v(out)", "100e3", "4"], {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split("=")[1]) == pytest.approx(-40.0, abs=0.2)


def test_bode_marks_the_cutoff(write_raw, tmp_path):
    import matplotlib.image

    frequency = np.logspace(3, 9, 121)
    path = write_raw("ac.raw", ["frequency", "i(vfast)", "i(vslow)"],
                     [frequency.astype(complex), 1 / (1 + 1j * frequency / 2e6), 1 / (1 + 1j * frequency / 5e5)],
                     plotname="AC Analysis")
    done = run(["scripts/bode.py", path, tmp_path / "bode.png", "i(vfast)=fast", "i(vslow)=slow", "--title", "ranges"])
    assert done.returncode == 0, done.stderr
    found = [float(line.split("=")[1].split()[0]) for line in done.stdout.splitlines()]
    assert found == pytest.approx([2000, 500], rel=0.01)
    assert matplotlib.image.imread(tmp_path / "bode.png").shape[:2] == (600, 800)
    done = run(["scripts/bode.py", path, tmp_path / "none.png", "i(vabsent)"])
    assert done.returncode != 0 and not (tmp_path / "none.png").exists()
    done = run(["scripts/bode.py", tmp_path / "absent.raw", tmp_path / "no.png", "i(vout)"])
    assert done.returncode != 0 and done.stderr and not (tmp_path / "no.png").exists()


LIMITS = """
[[spec]]
name = "cutoff_fast"
figure = "ac.fc_fast_khz"
min = 600
max = 1400
unit = "kHz"

[[spec]]
name = "thd"
figure = "thd.thd_db"
max = -40
unit = "dB"

[[spec]]
name = "gain_tenth_fast_mismatch"
figure = "ac.gain_tenth_fast"
min = 0.85
max = 1.15
unit = "A/A"
samples = 30
statistic = "3sigma"

[[spec]]
name = "stability"
figure = "stab.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "model_cutoff_fast"
figure = "model.fc_err_fast_pct"
max = 5
unit = "%"

[[spec]]
name = "wake_pd_fast"
figure = "wake_fast.t_pd_us"
max = 5
unit = "us"
"""

VALUES = """row,where,value,unit,netlist
cutoff_fast,ff_hot,1210,kHz,layout
cutoff_fast,tt,1005,kHz,layout
cutoff_fast,ss_cold,720,kHz,layout
thd,ss_cold,-44.5,dB,configured
thd,tt,-47.25,dB,configured
thd,ff_hot,-41.5,dB,configured
gain_tenth_fast_mismatch,"tt, 3sigma of 30 samples",0.94,A/A,configured
gain_tenth_fast_mismatch,"tt, 3sigma of 30 samples",1.06,A/A,configured
stability,tt,52,deg,schematic
stability,ss_cold,41,deg,schematic
model_cutoff_fast,tt,1.5,%,configured
"""


def results(tmp_path, values, pending="", *extra):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "pending").write_text(pending)
    (tmp_path / "values.csv").write_text(values)
    return run(["scripts/results_table.py", tmp_path / "values.csv", "--limits", tmp_path / "limits.toml",
                "--pending", tmp_path / "pending", *extra])


def test_results_table(tmp_path):
    done = results(tmp_path, VALUES, "# open\n\ntavsqrtfilter:spec:stability  the mirror loop rings\n"
                   "tavsqrtfilter:build  another key of the project's\n", "--run", "signoff run, 2026-12-24")
    assert done.returncode == 0, done.stderr
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
            for line in done.stdout.splitlines() if line.startswith("| ") and "---" not in line}
    assert rows["cutoff_fast"] == ["600..1400 kHz", "1005", "720 (ss_cold)", "120 kHz", "met", "extracted layout"]
    assert rows["thd"] == ["<= -40 dB", "-47.25", "-41.5 (ff_hot)", "1.5 dB", "met", "schematic"]
    assert rows["gain_tenth_fast_mismatch"][2:] == ["1 +- 0.06 (30 samples)", "0.09 A/A", "met", "schematic"]
    assert rows["stability"] == [">= 45 deg", "52", "41 (ss_cold)", "-4 deg", "pending", "schematic"]
    assert rows["model_cutoff_fast"][3:] == ["3.5 %", "met", "model"]
    assert rows["wake_pd_fast"] == ["<= 5 us", "", "", "", "missing", ""]
    assert done.stdout.rstrip().endswith("Run: signoff run, 2026-12-24")


def test_results_table_from_samples(tmp_path):
    samples = [1.0 + 0.01 * k for k in range(-5, 6)]
    lines = "".join(f"gain_tenth_fast_mismatch,tt sample {k + 1},{value},A/A,configured\n"
                    for k, value in enumerate(samples))
    done = results(tmp_path, "row,where,value,unit,netlist\n" + lines)
    cells = [line for line in done.stdout.splitlines() if "mismatch" in line][0].split("|")
    spread = 3 * float(np.std(samples, ddof=1))
    assert cells[4].strip() == f"1 +- {spread:.4g} (11 samples)" and cells[6].strip() == "met"


@pytest.mark.parametrize("values", ["", "row,value\ncutoff_fast,1\n", "row,where,value,unit,netlist\nthd,tt,abc,dB,layout\n"])
def test_results_table_refuses_bad_values(tmp_path, values):
    done = results(tmp_path, values)
    assert done.returncode != 0 and done.stderr


def test_results_table_needs_values_csv(tmp_path):
    done = run(["scripts/results_table.py", tmp_path / "absent.csv"])
    assert done.returncode != 0 and "absent.csv" in done.stderr


def test_results_table_names_extracted_block(tmp_path):
    done = results(tmp_path, VALUES, "", "--extracted", "gm_core")
    assert done.returncode == 0, done.stderr
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
            for line in done.stdout.splitlines() if line.startswith("| ") and "---" not in line}
    assert rows["thd"][-1] == "schematic, gm_core extracted"
    assert rows["cutoff_fast"][-1] == "extracted layout"


def test_results_table_as_rst(tmp_path):
    done = results(tmp_path, VALUES, "", "--format", "rst")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[:3] == [".. list-table::", "   :header-rows: 1", ""]
    start = lines.index("   * - cutoff_fast")
    assert lines[start + 1:start + 7] == ["     - 600..1400 kHz", "     - 1005", "     - 720 (ss_cold)",
                                          "     - 120 kHz", "     - met", "     - extracted layout"]


def test_model_table(tmp_path):
    names = ["beta", "vth", "nslope", "kslope", "k_exp", "ioff_ratio", "iped_ratio", "ixs_ratio", "qmax", "f0_ff", "q_ff", "f0_fb", "q_fb",
             "lag_exp", "cint", "rlead", "cpar", "cbank", "rbank", "betain", "vthin", "cin", "beta0", "vth0",
             "idd_ratio"]
    for k, corner in enumerate(["tt", "ss_cold", "ff_hot", "ff_cold", "ss_hot"]):
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        fit = dict.fromkeys(names, 1.0)
        fit["beta"] = (180 + k) * 1e-6
        (folder / "model_params.json").write_text(json.dumps(fit))
    done = run(["scripts/model_table.py", tmp_path, "--run-name", "signoff run, 2026-12-24"])
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    start = lines.index("   * - ``beta``")
    assert lines[start + 1:start + 8] == ["     - MF beta", "     - uA/V2", "     - 180", "     - 181",
                                          "     - 182", "     - 183", "     - 184"]


def test_model_table_needs_every_corner(tmp_path):
    (tmp_path / "spec" / "model" / "tt").mkdir(parents=True)
    done = run(["scripts/model_table.py", tmp_path])
    assert done.returncode != 0 and "model_params.json" in done.stderr


def test_wake_plot_draws_each_trace_from_its_own_start(write_raw, tmp_path):
    from scripts import plot_wake

    time = np.linspace(0, 10e-6, 11)
    shown, values = plot_wake.from_start(time, time * 2, 2.5e-6)
    assert shown[0] == pytest.approx(3e-6) and values[0] == pytest.approx(6e-6)
    assert len(shown) == 8
    with pytest.raises(ValueError):
        plot_wake.from_start(time, time, 11e-6)
    path = write_raw("wake.raw", ["time", "i(voutz)", "i(voutp)"], [time, time, time])
    done = run(["scripts/plot_wake.py", path, tmp_path / "wake.png", "i(voutz)=zero", "i(voutp)@2e-6=release"])
    assert done.returncode == 0, done.stderr
    done = run(["scripts/plot_wake.py", path, tmp_path / "late.png", "i(voutp)@20e-6=release"])
    assert done.returncode == 1


def test_pending_figures_renews_and_removes(tmp_path):
    from scripts.pending_figures import renew
    lines = ["budgets:spec:lag_budget the divider loop; signoff prints: 60 ns (at most 40) at tt",
             "budgets:spec:noise_budget the mirrors",
             "other:spec:noise_budget kept as it is",
             "R29 design review"]
    items = {"lag_budget": ("fail", "58.02 ns (at most 40) at tt"), "noise_budget": ("pass", "3.9 pA/rtHz")}
    out, notes = renew(lines, "budgets", items)
    assert out == ["budgets:spec:lag_budget the divider loop; signoff prints: 58.02 ns (at most 40) at tt",
                   "other:spec:noise_budget kept as it is", "R29 design review"]
    assert notes == ["budgets:spec:noise_budget removed: the row passed (3.9 pA/rtHz)"]


def test_pending_figures_refuses_a_row_the_run_lacks():
    from scripts.pending_figures import renew
    with pytest.raises(ValueError, match="no spec item"):
        renew(["budgets:spec:gone_budget words"], "budgets", {})


def test_bode_takes_a_trace_from_another_run(write_raw, tmp_path):
    frequency = np.logspace(3, 9, 121)
    first = write_raw("first.raw", ["frequency", "i(vout)"],
                      [frequency.astype(complex), 1 / (1 + 1j * frequency / 1e6)], plotname="AC Analysis")
    other_frequency = np.logspace(2, 9, 281)
    s = 1j * other_frequency / 1e6
    second = write_raw("second.raw", ["frequency", "i(vout)"],
                       [other_frequency.astype(complex), 1 / (1 + 1.4142 * s + s * s)], plotname="AC Analysis")
    done = run(["scripts/bode.py", first, tmp_path / "both.png", "i(vout)=first order",
                f"{second}:i(vout)=second order", "--floor", "-60"])
    assert done.returncode == 0, done.stderr
    found = [float(line.split("=")[1].split()[0]) for line in done.stdout.splitlines()]
    assert found == pytest.approx([1000, 1000], rel=0.02)
