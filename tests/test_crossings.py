"""Parsing of signoff sim's printed lines, the rows and the page for the crossings runs of both tops."""

import tomllib

import pytest

from scripts import crossings
from scripts.crossings import (CROSSINGS, FILTER, SECTION, Top, exit_problems, judge, least_margin, load_corners,
                               load_rows, parse_figures, parse_output, parse_row, top_part, worst_end)

LINE = ("stab tt_hot: ugb=3.3212e+06..7.4223e+06, lag=-122.39..265.38, pm_deg=57.612")

OUTPUT = """ac tt_cold: g0_fast=1.0021, fc_fast_khz=1448.8, fc_slow_khz=248.02
row cutoff_fast, missed on the schematic: 1448.827 kHz (at least 600, at most 1400) at tt_cold
row cutoff_slow, met on the schematic: 248.0196 kHz (at least 150, at most 350) at tt_cold
Not a sign-off. Schematic of bias, integrator, gm_core; runs in build/crossings/tt_cold/ac/spec
"""

STAB = """bq_stab ss_cold: iout_dc_ua=4.4042, flag_a=1, pm_divider_a1_deg=60.216, ugb_divider_a1_mhz=5.8683 and 23 more
row bq_stability, met on the schematic: 59.66237 deg (at least 45) at ss_cold
Not a sign-off. Schematic of bias, i0_pair, offset, integrator; runs in build/crossings/bq_stab/spec
"""

LIMITS = """
[[spec]]
name = "cutoff"
figure = "ac.fc_khz"
min = 600
max = 1400
unit = "kHz"

[[spec]]
name = "cutoff_tt"
figure = "ac.fc_khz"
min = 600
max = 1400
unit = "kHz"
corners = ["tt"]

[[spec]]
name = "cutoff_mismatch"
figure = "ac.fc_khz"
min = 500
max = 1500
samples = 30

[[spec]]
name = "peaking"
figure = "ac.peaking_db"
max = 1
unit = "dB"

[[spec]]
name = "idd_active"
figure = "idd.idd_ua"
max = 400
unit = "uA"
corners = ["tt"]

[[spec]]
name = "wake_slow"
figure = "wake_slow.t_wake_us"
max = 20
"""


# Printed lines

def test_known_figure_line():
    figures, elided = parse_figures(LINE, "stab", "tt_hot")
    assert figures == {"ugb": (3.3212e6, 7.4223e6), "lag": (-122.39, 265.38), "pm_deg": (57.612, 57.612)}
    assert elided == 0


def test_shortened_figure_line_keeps_what_it_shows():
    figures, elided = parse_figures("stab tt_hot: a=1, b=2, c=3 and 4 more", "stab", "tt_hot")
    assert figures == {"a": (1, 1), "b": (2, 2), "c": (3, 3)} and elided == 4


@pytest.mark.parametrize("line", [
    "stab tt_hot: ugb=3.3212e+06..7.4223e+06, lag=-122.39..265.38, pm_deg=57.6.12",
    "stab tt_hot: pm_deg=nan",
    "stab tt_hot: pm_deg 57.612",
    "stab tt_hot: a=1, b=2, c=3 and four more",
    "stab tt_hot: a=1 and 4 more, b=2",
    "stab tt_hot: and 4 more",
    "stab tt_hot: ngspice failed at tt_hot: singular matrix; see build/crossings/tt_hot/stab/stab.log",
    "stab ss_hot: pm_deg=57.612",
])
def test_garbled_figure_line_fails(line):
    with pytest.raises(ValueError):
        parse_figures(line, "stab", "tt_hot")


def test_none_figure_is_kept_as_none():
    assert parse_figures("idd tt: idd_ua=none", "idd", "tt") == ({"idd_ua": None}, 0)


def test_row_line():
    assert parse_row("row stability, met on the schematic: 57.6125 deg (at least 45) at tt_hot") == \
        ("stability", "met", 57.6125)
    with pytest.raises(ValueError):
        parse_row("row stability, met on the schematic: deg (at least 45) at tt_hot")


def test_whole_output():
    run = parse_output(OUTPUT, "ac", "tt_cold")
    assert not run.problems
    assert run.figures["fc_fast_khz"] == (1448.8, 1448.8)
    assert run.rows == {"cutoff_fast": ("missed", 1448.827), "cutoff_slow": ("met", 248.0196)}


def test_shortened_output_is_read_from_its_row():
    run = parse_output(STAB, "bq_stab", "ss_cold")
    assert not run.problems and run.elided == 23
    assert run.rows == {"bq_stability": ("met", 59.66237)}
    entry = {"name": "bq_stability", "figure": "bq_stab.pm_deg", "min": 45, "unit": "deg"}
    assert judge(entry, run) == (59.66237, "59.66 met", None)


def test_crash_and_silence_are_problems():
    crashed = parse_output("ac tt_cold: ngspice failed at tt_cold: timestep too small; see ac.log\n", "ac", "tt_cold")
    assert crashed.problems and not crashed.figures
    silent = parse_output("SIGNOFF ERROR: there is no corner tt_cold\n", "ac", "tt_cold")
    assert len(silent.problems) == 2 and not silent.figures
    assert parse_output("", "ac", "tt_cold").problems == ["0 figure lines instead of one"]


def test_exit_status_against_rows():
    missed = parse_output(OUTPUT, "ac", "tt_cold")
    assert exit_problems(1, missed) == []
    assert exit_problems(0, missed)
    met = parse_output(STAB, "bq_stab", "ss_cold")
    assert exit_problems(0, met) == []
    assert exit_problems(1, met)
    assert exit_problems(2, met)


# Worst picks

@pytest.mark.parametrize("limits, expected", [
    ({"max": 1}, 0.8),
    ({"min": 0}, 0.2),
    ({"min": 0.1, "max": 1}, 0.2),
    ({"min": 0, "max": 0.9}, 0.8),
])
def test_worst_end_of_a_range_in_both_orders(limits, expected):
    assert worst_end((0.2, 0.8), limits) == expected
    assert worst_end((0.8, 0.2), limits) == expected


@pytest.mark.parametrize("limits, expected", [
    ({"max": 1400}, ("tt_hot", 1300, 100)),
    ({"min": 600}, ("ss_cold_hv", 700, 100)),
    ({"min": 650, "max": 1400}, ("ss_cold_hv", 700, 50)),
    ({"min": 600, "max": 1350}, ("tt_hot", 1300, 50)),
])
def test_least_margin_in_both_orders(limits, expected):
    values = {"ss_cold_hv": 700, "sf_cold": 1000, "fs_hot": None, "tt_hot": 1300}
    assert least_margin(limits, values) == expected
    assert least_margin(limits, dict(reversed(values.items()))) == expected
    assert least_margin(limits, {"tt_hot": None}) is None


# Inputs

def test_section_rows_come_from_its_own_configuration():
    names = [entry["name"] for entry in load_rows(SECTION)]
    assert names == ["bq_cutoff_fast", "bq_cutoff_slow", "bq_peaking_fast", "bq_peaking_slow", "bq_stopband",
                     "bq_function", "bq_thd", "bq_wake_fast", "bq_wake_fast_budget", "bq_idd_active",
                     "bq_idd_powerdown", "bq_stability"]
    assert "stability" in [entry["name"] for entry in load_rows(FILTER)]


def test_both_tops_define_the_same_crossings():
    corners = load_corners(FILTER.config)
    assert list(corners) == list(CROSSINGS)
    assert load_corners(SECTION.config) == corners
    assert corners["ff_hot_lv"]["vdd"] == 1.71 and corners["ss_cold_hv"]["res"] == "high"


def test_rows_dropped_and_kept(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    top = Top("demo", "unused.toml", str(tmp_path / "limits.toml"), "its own limits", ("ac", "idd"))
    assert [entry["name"] for entry in load_rows(top)] == ["cutoff", "peaking", "idd_active"]


@pytest.mark.parametrize("text, error", [
    (None, FileNotFoundError),
    ("[[spec]\nname = 'cutoff'\n", tomllib.TOMLDecodeError),
    ("[[bench]]\nname = 'ac'\n", ValueError),
    ("[[spec]]\nname = 'cutoff'\nfigure = 'ac.fc_khz'\n", ValueError),
    ("[[spec]]\nname = 'cutoff'\nmin = 600\n", KeyError),
])
def test_missing_or_garbled_limits_fail(tmp_path, text, error):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(error):
        load_rows(Top("demo", "unused.toml", str(path), "its own limits", ("ac",)))


def test_missing_crossing_fails(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text("[[corner]]\nname = 'ss_cold_hv'\nprocess = 'ss'\nvdd = 1.89\ntemp = -20\n")
    with pytest.raises(ValueError, match="ff_hot_lv"):
        load_corners(str(path))


def test_broken_input_stops_before_any_run(tmp_path, monkeypatch):
    broken = Top("demo", str(tmp_path / "missing.toml"), SECTION.limits, "its own limits", SECTION.benches)
    monkeypatch.setattr(crossings, "TOPS", (FILTER, broken))
    monkeypatch.setattr(crossings, "simulate", lambda *args: pytest.fail("a run started"))
    monkeypatch.setattr("sys.argv", ["crossings.py"])
    with pytest.raises(SystemExit) as stopped:
        crossings.main()
    assert stopped.value.code not in (0, None)


# The page

def demo_runs(top, values):
    """Runs of the demo top's ac bench at every crossing, each row verdict as signoff sim would print it."""
    runs = {}
    for crossing, (fc_khz, peaking_db) in zip(CROSSINGS, values):
        verdict = "met" if 600 <= fc_khz <= 1400 else "missed"
        text = (f"ac {crossing}: fc_khz={fc_khz}, peaking_db={peaking_db}\n"
                f"row cutoff, {verdict} on the schematic: {fc_khz} kHz (at least 600, at most 1400) at {crossing}\n"
                f"row peaking, met on the schematic: {peaking_db} dB (at most 1) at {crossing}\n")
        run = crossings.parse_output(text, "ac", crossing)
        run.problems += exit_problems(1 if verdict == "missed" else 0, run)
        run.log = f"build/crossings/demo/{crossing}/ac/crossings.log"
        runs["demo", "ac", crossing] = run
    return runs


def test_known_page_part(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    top = Top("demo", "crossings/demo.toml", str(tmp_path / "limits.toml"), "its own limits", ("ac",))
    values = [(1450, 0.1), (900, 0.2), (1000, 0.3), (1100, 0.05), (1200, 0.0),
              (800, 0.4), (700, 0.1), (650, 0.1), (1000, 0.9), (1000, 0.1)]
    lines, failures, missed = top_part(top, load_rows(top), demo_runs(top, values))
    text = "\n".join(lines)

    assert failures == [] and missed == 1
    assert "     - 1450 **MISSED**" in text and "     - 900 met" in text
    assert "- cutoff at ss_cold_hv: 1450 kHz against 600..1400 kHz" in text
    assert "   * - cutoff\n     - 600..1400 kHz\n     - ss_cold_hv\n     - 1450\n     - -50" in text
    assert "   * - peaking\n     - <= 1 dB\n     - tt_cold\n     - 0.9\n     - 0.1" in text
    assert "No run failed." in text


def test_page_lists_a_failed_run_with_its_log(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    top = Top("demo", "crossings/demo.toml", str(tmp_path / "limits.toml"), "its own limits", ("ac",))
    runs = demo_runs(top, [(1000, 0.1)] * 10)
    crashed = parse_output("ac fs_hot: ngspice failed at fs_hot: timestep too small; see ac.log\n", "ac", "fs_hot")
    crashed.log = "build/crossings/demo/fs_hot/ac/crossings.log"
    runs["demo", "ac", "fs_hot"] = crashed
    lines, failures, missed = top_part(top, load_rows(top), runs)

    assert missed == 0
    assert failures == ["ac at fs_hot: ngspice failed at fs_hot: timestep too small; see ac.log "
                        "(log build/crossings/demo/fs_hot/ac/crossings.log)"]
    assert lines.count("     - failed") == 2
