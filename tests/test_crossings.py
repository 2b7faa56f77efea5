"""Parsing of signoff sim's printed lines for the crossings page."""

import pytest

from scripts.crossings import parse_figures, parse_output, parse_row

LINE = ("stab tt_hot: ugb=3.3212e+06..7.4223e+06, lag=-122.39..265.38, pm_deg=57.612")

OUTPUT = """ac tt_cold: g0_fast=1.0021, fc_fast_khz=1448.8, fc_slow_khz=248.02
row cutoff_fast, missed on the schematic: 1448.827 kHz (at least 600, at most 1400) at tt_cold
row cutoff_slow, met on the schematic: 248.0196 kHz (at least 150, at most 350) at tt_cold
Not a sign-off. Schematic of bias, integrator, gm_core; runs in build/crossings/tt_cold/ac/spec
"""


def test_known_figure_line():
    figures = parse_figures(LINE, "stab", "tt_hot")
    assert figures == {"ugb": (3.3212e6, 7.4223e6), "lag": (-122.39, 265.38), "pm_deg": (57.612, 57.612)}


@pytest.mark.parametrize("line", [
    "stab tt_hot: ugb=3.3212e+06..7.4223e+06, lag=-122.39..265.38, pm_deg=57.6.12",
    "stab tt_hot: pm_deg=nan",
    "stab tt_hot: pm_deg 57.612",
    "stab tt_hot: a=1, b=2, c=3 and 4 more",
    "stab tt_hot: ngspice failed at tt_hot: singular matrix; see build/crossings/tt_hot/stab/stab.log",
    "stab ss_hot: pm_deg=57.612",
])
def test_garbled_figure_line_fails(line):
    with pytest.raises(ValueError):
        parse_figures(line, "stab", "tt_hot")


def test_none_figure_is_kept_as_none():
    assert parse_figures("idd tt: idd_ua=none", "idd", "tt") == {"idd_ua": None}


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


def test_crash_and_silence_are_problems():
    crashed = parse_output("ac tt_cold: ngspice failed at tt_cold: timestep too small; see ac.log\n", "ac", "tt_cold")
    assert crashed.problems and not crashed.figures
    silent = parse_output("SIGNOFF ERROR: there is no corner tt_cold\n", "ac", "tt_cold")
    assert len(silent.problems) == 2 and not silent.figures
