"""Each block's shortest bench at the corner crossings, as a reStructuredText page on stdout."""

import argparse
import dataclasses
import datetime
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tavmeas.corners import margin, worst  # noqa: E402

RUNS = "build/crossings"
CROSSINGS = ("ss_cold_hv", "ff_hot_lv", "ss_cold_lowcap", "ff_hot_highcap", "sf_cold", "sf_hot",
             "fs_cold", "fs_hot", "tt_cold", "tt_hot")


@dataclasses.dataclass(frozen=True)
class Top:
    name: str
    config: str
    limits: str
    limits_words: str
    benches: tuple
    required: dict = dataclasses.field(default_factory=dict)


FILTER = Top(
    name="tavsqrtfilter",
    config="crossings/crossings.toml",
    limits="signoff/tavsqrtfilter.limits.toml",
    limits_words="the locked limits",
    benches=("ac", "step", "thd", "wake_fast", "idd", "stab", "first_order",
             "review_headroom", "review_gm_law", "review_sqdiv_law"),
    # Figures that no row judges but that the page is for
    required={"review_headroom": ("headroom_mv",)},
)
SECTION = Top(
    name="tavsqrtbiquad",
    config="crossings/crossings_section.toml",
    limits="signoff/tavsqrtbiquad.toml",
    limits_words="the section's own limits",
    benches=("bq_ac_fast", "bq_ac_slow", "bq_step", "bq_thd", "bq_wake_fast", "bq_idd", "bq_stab"),
)
TOPS = (FILTER, SECTION)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=(?:(none)|({NUMBER})(?:\.\.({NUMBER}))?)")
ELIDED = re.compile(r"(.*) and (\d+) more")
ROW = re.compile(rf"row ([\w.+-]+), (met|missed|measured|not measured)(?: on the schematic)?: (.*)")
LEADING_NUMBER = re.compile(rf"({NUMBER})(?:\s|$)")


@dataclasses.dataclass
class Run:
    bench: str
    crossing: str
    figures: dict = dataclasses.field(default_factory=dict)
    rows: dict = dataclasses.field(default_factory=dict)
    problems: list = dataclasses.field(default_factory=list)
    elided: int = 0
    seconds: float = 0.0
    log: str = ""


# Printed lines

def parse_figures(line, bench, corner):
    """({name: (low, high)}, count left out) from signoff sim's figure line; None for a figure printed as none."""
    prefix = f"{bench} {corner}: "
    if not line.startswith(prefix):
        raise ValueError(f"not a figure line of {bench} at {corner}: {line!r}")
    text, elided = line[len(prefix):], 0

    # signoff sim prints a long list's first figures and then " and N more"
    if shortened := ELIDED.fullmatch(text):
        text, elided = shortened.group(1), int(shortened.group(2))

    figures = {}
    for word in text.split(", "):
        found = FIGURE.fullmatch(word)
        if not found:
            raise ValueError(f"unreadable figure {word!r} in {line!r}")
        name, none, low, high = found.groups()
        figures[name.lower()] = None if none else (float(low), float(high or low))
    return figures, elided


def parse_row(line):
    """(name, status, value) from a 'row NAME, STATUS: ...' line; value is None when not measured."""
    found = ROW.fullmatch(line)
    if not found:
        raise ValueError(f"not a row line: {line!r}")
    name, status, detail = found.groups()
    if status == "not measured":
        return name, status, None
    number = LEADING_NUMBER.match(detail)
    if not number:
        raise ValueError(f"row {name} gives no number: {line!r}")
    return name, status, float(number.group(1))


def parse_output(text, bench, corner):
    """Figures, rows and problems from everything that one signoff sim printed."""
    run = Run(bench, corner)
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    prefix = f"{bench} {corner}: "
    figure_lines = [line for line in lines if line.startswith(prefix)]
    if len(figure_lines) != 1:
        run.problems.append(f"{len(figure_lines)} figure lines instead of one")
    for line in figure_lines:
        try:
            figures, elided = parse_figures(line, bench, corner)
        except ValueError:
            run.problems.append(line[len(prefix):])
            continue
        run.figures.update(figures)
        run.elided += elided

    for line in lines:
        if line.startswith("row "):
            try:
                name, status, value = parse_row(line)
            except ValueError as error:
                run.problems.append(str(error))
                continue
            run.rows[name] = (status, value)
            if status == "not measured":
                run.problems.append(f"row {name} not measured")
        elif line.startswith("SIGNOFF"):
            run.problems.append(line)

    for name, value in run.figures.items():
        if value is None:
            run.problems.append(f"{name} printed no number")
    return run


# Runs

def simulate(top, bench, crossing, timeout):
    try:
        return run_once(top, bench, crossing, timeout)
    except (OSError, subprocess.SubprocessError) as error:
        return Run(bench, crossing, problems=[f"signoff sim could not run: {error}"])


def run_once(top, bench, crossing, timeout):
    out = f"{RUNS}/{top.name}/{crossing}/{bench}"
    command = ["signoff", "sim", top.config, bench, "--corner", crossing, "--samples", "0", "-j", "1",
               "--out", out]
    start = time.monotonic()
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               env={**os.environ, "OMP_NUM_THREADS": "1"})
    try:
        text, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        text = stop(process)
        run = Run(bench, crossing, problems=[f"time-out after {timeout:.0f} s"])
    else:
        run = parse_output(text, bench, crossing)
        run.problems += exit_problems(process.returncode, run)
    run.seconds = time.monotonic() - start

    # signoff sim empties its --out folder first, so the log goes in after it has finished
    run.log = f"{out}/crossings.log"
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / run.log).write_text(text)
    print(f"{top.name} {bench} at {crossing}: {run.seconds:.0f} s"
          + f", {'; '.join(run.problems)}" * bool(run.problems), file=sys.stderr)
    return run


def exit_problems(status, run):
    missed = any(verdict == "missed" for verdict, _ in run.rows.values())
    if status not in (0, 1):
        return [f"signoff sim exited with status {status}"]
    if status == 1 and not (missed or run.problems):
        return ["signoff sim exited with status 1 although every row was met"]
    if status == 0 and missed:
        return ["signoff sim exited with status 0 although a row was missed"]
    return []


def stop(process):
    # SIGTERM, not SIGKILL, first: signoff's handler then takes its ngspice process groups down with it
    process.terminate()
    try:
        return process.communicate(timeout=30)[0]
    except subprocess.TimeoutExpired:
        process.kill()
        return process.communicate()[0]


# Inputs

def load_corners(config):
    """The crossing corners that a configuration defines, by name; a missing one is an error."""
    corners = {corner["name"]: corner for corner in tomllib.loads((ROOT / config).read_text()).get("corner", [])}
    if missing := [name for name in CROSSINGS if name not in corners]:
        raise ValueError(f"{config} defines no corner {', '.join(missing)}")
    return {name: corners[name] for name in CROSSINGS}


def load_rows(top):
    """The rows that the crossing benches judge, without the mismatch rows and tt-only duplicates."""
    entries = tomllib.loads((ROOT / top.limits).read_text()).get("spec")
    if not entries:
        raise ValueError(f"{top.limits} has no [[spec]] rows")
    rows = [entry for entry in entries
            if entry["figure"].split(".")[0] in top.benches and not entry.get("samples")]
    if unlimited := [entry["name"] for entry in rows if entry.get("min") is None and entry.get("max") is None]:
        raise ValueError(f"{top.limits}: row {', '.join(unlimited)} has no limit")
    unrestricted = {(entry["figure"], entry.get("min"), entry.get("max")) for entry in rows if "corners" not in entry}
    return [entry for entry in rows
            if "corners" not in entry or (entry["figure"], entry.get("min"), entry.get("max")) not in unrestricted]


# Rows and their limits

def limit_text(entry):
    low, high, unit = entry.get("min"), entry.get("max"), entry.get("unit", "")
    text = f"{low:g}..{high:g}" if low is not None and high is not None else f">= {low:g}" if high is None else f"<= {high:g}"
    return f"{text} {unit}".strip() + (f" ({', '.join(entry['corners'])})" if "corners" in entry else "")


def worst_end(figure, entry):
    """The end of a printed range with the least margin against the row's limit."""
    return min(figure, key=lambda number: margin(number, entry.get("min"), entry.get("max")))


def judge(entry, run):
    """(value, table cell, problem) for one row at one crossing; value is None when there is none."""
    if run.problems and not run.figures:
        return None, "failed", None
    name, quantity = entry["name"], entry["figure"].split(".")[1].lower()
    status, value = run.rows.get(name, (None, None))
    if value is None:
        figure = run.figures.get(quantity)
        if figure is None:
            return None, "no figure", f"{run.bench} at {run.crossing}: no figure {quantity} for row {name}"
        value = worst_end(figure, entry)
    met = margin(value, entry.get("min"), entry.get("max")) >= 0
    cell = f"{value:.4g} " + ("met" if met else "**MISSED**")
    if status is None:
        return value, cell, f"{run.bench} at {run.crossing}: signoff sim judged no row {name}"
    if status != ("met" if met else "missed"):
        return value, cell, (f"{run.bench} at {run.crossing}: signoff sim says row {name} is {status}, "
                             f"the limit {limit_text(entry)} says otherwise")
    return value, cell, None


def least_margin(entry, values):
    """(crossing, value, margin) of the crossing nearest the row's limit, or None with no value at all."""
    values = {crossing: value for crossing, value in values.items() if value is not None}
    if not values:
        return None
    crossing, value = worst(values, entry.get("min"), entry.get("max"))
    return crossing, value, margin(value, entry.get("min"), entry.get("max"))


# The page

def table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return text + [""]


def heading(text, underline):
    return [text, underline * len(text), ""]


def corner_words(corner):
    passives = corner.get("res", "typical")
    return [corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives]


def top_part(top, rows, runs):
    """The page's part for one top, its failures and its count of missed row verdicts."""
    failures = [f"{run.bench} at {run.crossing}: {problem} (log {run.log or 'none'})"
                for (name, _, _), run in runs.items() if name == top.name for problem in run.problems]
    own = {(bench, crossing): run for (name, bench, crossing), run in runs.items() if name == top.name}
    slowest = max(own.values(), key=lambda run: run.seconds)
    lines = heading(top.name, "-")
    lines += [f"The {len(own)} runs of ``{top.config}`` cover the benches "
              + ", ".join(f"``{bench}``" for bench in top.benches)
              + f". Rows are judged against {top.limits_words} in ``{top.limits}``. The longest single run "
              f"was ``{slowest.bench}`` at {slowest.crossing}, {slowest.seconds / 60:.1f} minutes.", ""]
    if elided := sorted({run.bench for run in own.values() if run.elided}):
        lines += ["signoff sim printed only the first figures of " + ", ".join(f"``{bench}``" for bench in elided)
                  + ". Their rows are read from the row lines, which it prints whole.", ""]

    lines += heading(f"Rows against {top.limits_words}", "~")
    lines += ["Each cell holds the figure and its verdict against the limit. A row whose limit is set at "
              "typical alone is judged here against the same limit, and its corner is given beside the "
              "limit.", ""]
    body, missed, least = [], [], []
    for entry in rows:
        cells, values = [], {}
        for crossing in CROSSINGS:
            value, cell, problem = judge(entry, own[entry["figure"].split(".")[0], crossing])
            cells.append(cell)
            values[crossing] = value
            if problem:
                failures.append(problem)
            if cell.endswith("**MISSED**"):
                missed.append(f"- {entry['name']} at {crossing}: {value:.4g} {entry.get('unit', '')}".rstrip()
                              + f" against {limit_text(entry)}")
        body.append([entry["name"], limit_text(entry), *cells])
        nearest = least_margin(entry, values)
        least.append([entry["name"], limit_text(entry), *(
            [nearest[0], f"{nearest[1]:.4g}", f"{nearest[2]:.4g}"] if nearest else ["none", "", ""])])
    lines += table(["Row", "Limit", *CROSSINGS], body)
    lines += ["Rows missed:", "", *missed, ""] if missed else ["No measured row was missed.", ""]

    lines += heading("Least margins", "~")
    lines += ["The crossing nearest each row's limit, with its figure and the margin in the row's unit. "
              "A negative margin is a missed row.", ""]
    lines += table(["Row", "Limit", "Crossing", "Figure", "Margin"], least)

    judged = {entry["figure"].split(".")[0] for entry in rows}
    if unjudged := [bench for bench in top.benches if bench not in judged]:
        lines += heading("Figures of the benches with no row", "~")
        lines += ["These benches check the block laws and the filter's shape. No limit applies to them.", ""]
    for bench in unjudged:
        names = list(dict.fromkeys(name for crossing in CROSSINGS for name in own[bench, crossing].figures))
        for name in top.required.get(bench, ()):
            if name not in names:
                names.append(name)
        body = []
        for name in names:
            cells = []
            for crossing in CROSSINGS:
                run = own[bench, crossing]
                value = run.figures.get(name)
                if value is None:
                    cells.append("failed" if run.problems else "no figure")
                    if name not in run.figures:
                        failures.append(f"{bench} at {crossing}: no figure {name}")
                else:
                    cells.append(f"{value[0]:.4g}" if value[0] == value[1] else f"{value[0]:.4g}..{value[1]:.4g}")
            body.append([name, *cells])
        lines += [f"``{bench}``", "", *table(["Figure", *CROSSINGS], body)]

    lines += heading("Failures", "~")
    lines += [f"- {failure}" for failure in dict.fromkeys(failures)] or ["No run failed."]
    return lines + [""], list(dict.fromkeys(failures)), len(missed)


def page(runs, corners, rows, command, minutes, jobs):
    """The whole page, every failure and the count of missed row verdicts, from the runs of every top."""
    lines = heading("Corner crossings", "=")
    lines += ["tavsqrtfilter and its second-order section tavsqrtbiquad are signed off at five corners. Those "
              "count as closed only after each block's shortest bench has run once at the crossings that the "
              "specification's supply, temperature and process ranges also allow. This page was generated by "
              "``scripts/crossings.py`` from one such run, with gm_core extracted as in the sign-off. It is "
              "remade, not edited, when the circuit changes.", "",
              f"It was made with ``{command}`` on {datetime.date.today():%Y-%m-%d}. "
              f"The {len(runs)} runs took {minutes:.0f} minutes, {jobs} at a time, one ngspice thread each. "
              "The ac benches ran without mismatch samples.", ""]
    lines += heading("Crossings", "-")
    lines += ["Both configurations define the same ten crossings.", ""]
    lines += table(["Crossing", "Process", "Supply", "Temperature", "Resistors and capacitors"],
                   [corner_words(corners[name]) for name in CROSSINGS])

    failures, missed = [], 0
    for top in TOPS:
        part, top_failures, top_missed = top_part(top, rows[top.name], runs)
        lines += part
        failures += top_failures
        missed += top_missed
    return "\n".join(lines).rstrip("\n") + "\n", failures, missed


def main():
    parser = argparse.ArgumentParser(description="Run the crossing benches of both tops and print doc/crossings.rst.")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--timeout", type=float, default=900, help="seconds for one run")
    args = parser.parse_args()

    # Every input is read before the first run, so a broken one costs no simulation time
    try:
        corners = {top.name: load_corners(top.config) for top in TOPS}
        rows = {top.name: load_rows(top) for top in TOPS}
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"crossings: {error}")
    if corners[SECTION.name] != corners[FILTER.name]:
        sys.exit(f"crossings: {SECTION.config} and {FILTER.config} define the crossings differently")

    # Each run has its own --out folder, so runs of one bench at two crossings cannot collide
    start = time.monotonic()
    triples = [(top, bench, crossing) for crossing in CROSSINGS for top in TOPS for bench in top.benches]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = pool.map(lambda triple: (triple[0].name, simulate(*triple, args.timeout)), triples)
        runs = {(name, run.bench, run.crossing): run for name, run in done}
    minutes = (time.monotonic() - start) / 60

    text, failures, missed = page(runs, corners[FILTER.name], rows, "make crossings", minutes, args.jobs)
    sys.stdout.write(text)
    print(f"crossings: {len(runs)} runs in {minutes:.1f} min, {missed} row verdicts missed, "
          f"{len(failures)} failures", file=sys.stderr)
    return 1 if failures or missed else 0


if __name__ == "__main__":
    sys.exit(main())
