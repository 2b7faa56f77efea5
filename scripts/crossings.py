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

from tavmeas.corners import margin  # noqa: E402

CONFIG = "crossings/crossings.toml"
LIMITS = "signoff/tavsqrtfilter.limits.toml"
RUNS = "build/crossings"
CROSSINGS = ("ss_cold_hv", "ff_hot_lv", "ss_cold_lowcap", "ff_hot_highcap", "sf_cold", "sf_hot",
             "fs_cold", "fs_hot", "tt_cold", "tt_hot")
BENCHES = ("ac", "step", "thd", "wake_fast", "idd", "stab", "first_order",
           "review_headroom", "review_gm_law", "review_sqdiv_law")
# Figures that no row judges but that the page is for
REQUIRED = {"review_headroom": ("headroom_mv",)}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=(?:(none)|({NUMBER})(?:\.\.({NUMBER}))?)")
ROW = re.compile(rf"row ([\w.+-]+), (met|missed|measured|not measured)(?: on the schematic)?: (.*)")
LEADING_NUMBER = re.compile(rf"({NUMBER})(?:\s|$)")


@dataclasses.dataclass
class Run:
    bench: str
    crossing: str
    figures: dict = dataclasses.field(default_factory=dict)
    rows: dict = dataclasses.field(default_factory=dict)
    problems: list = dataclasses.field(default_factory=list)
    seconds: float = 0.0


def parse_figures(line, bench, corner):
    """{name: (low, high)} from signoff sim's figure line; None for a figure printed as none."""
    prefix = f"{bench} {corner}: "
    if not line.startswith(prefix):
        raise ValueError(f"not a figure line of {bench} at {corner}: {line!r}")
    figures = {}
    for word in line[len(prefix):].split(", "):
        found = FIGURE.fullmatch(word)
        if not found:
            raise ValueError(f"unreadable figure {word!r} in {line!r}")
        name, none, low, high = found.groups()
        figures[name.lower()] = None if none else (float(low), float(high or low))
    return figures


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
            run.figures.update(parse_figures(line, bench, corner))
        except ValueError:
            run.problems.append(line[len(prefix):])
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


def simulate(bench, crossing, timeout):
    try:
        return run_once(bench, crossing, timeout)
    except (OSError, subprocess.SubprocessError) as error:
        return Run(bench, crossing, problems=[f"signoff sim could not run: {error}"])


def run_once(bench, crossing, timeout):
    out = f"{RUNS}/{crossing}/{bench}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing, "--samples", "0", "-j", "1", "--out", out]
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

    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "crossings.log").write_text(text)
    print(f"{bench} at {crossing}: {run.seconds:.0f} s" + f", {'; '.join(run.problems)}" * bool(run.problems),
          file=sys.stderr)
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


# Rows and their limits

def load_rows():
    """The locked rows that the crossing benches judge, without the mismatch rows and tt-only duplicates."""
    entries = tomllib.loads((ROOT / LIMITS).read_text())["spec"]
    rows = [entry for entry in entries
            if entry["figure"].split(".")[0] in BENCHES and not entry.get("samples")]
    unrestricted = {(entry["figure"], entry.get("min"), entry.get("max")) for entry in rows if "corners" not in entry}
    return [entry for entry in rows
            if "corners" not in entry or (entry["figure"], entry.get("min"), entry.get("max")) not in unrestricted]


def limit_text(entry):
    low, high, unit = entry.get("min"), entry.get("max"), entry.get("unit", "")
    text = f"{low:g}..{high:g}" if low is not None and high is not None else f">= {low:g}" if high is None else f"<= {high:g}"
    return f"{text} {unit}".strip() + (f" ({', '.join(entry['corners'])})" if "corners" in entry else "")


def judge(entry, run):
    """Table cell and problem for one row at one crossing."""
    if run.problems and not run.figures:
        return "failed", None
    name, quantity = entry["name"], entry["figure"].split(".")[1].lower()
    status, value = run.rows.get(name, (None, None))
    if value is None:
        figure = run.figures.get(quantity)
        if figure is None:
            return "no figure", f"{run.bench} at {run.crossing}: no figure {quantity} for row {name}"
        value = min(figure, key=lambda number: margin(number, entry.get("min"), entry.get("max")))
    met = margin(value, entry.get("min"), entry.get("max")) >= 0
    cell = f"{value:.4g} " + ("met" if met else "**MISSED**")
    if status is None:
        return cell, f"{run.bench} at {run.crossing}: signoff sim judged no row {name}"
    if status != ("met" if met else "missed"):
        return cell, f"{run.bench} at {run.crossing}: signoff sim says row {name} is {status}, the locked limit says otherwise"
    return cell, None


# The page

def table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return text + [""]


def corner_words(corner):
    passives = corner.get("res", "typical")
    return [corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives]


def page(runs, corners, command, minutes, jobs):
    rows = load_rows()
    failures = [f"{run.bench} at {run.crossing}: {problem}" for run in runs.values() for problem in run.problems]
    lines = ["Corner crossings", "================", "",
             "tavsqrtfilter is signed off at five locked corners, and those count as closed only after each "
             "block's shortest bench has run once at the crossings that the specification's supply, temperature "
             "and process ranges also allow. This page was generated by ``scripts/crossings.py`` from one such "
             "run, with gm_core extracted as in the sign-off. It is remade, not edited, when the circuit "
             "changes.", "",
             f"It was made with ``{command}`` on {datetime.date.today():%Y-%m-%d}. "
             f"The {len(runs)} runs took {minutes:.0f} minutes, {jobs} at a time, one ngspice thread each. "
             "The ac bench ran without mismatch samples.", "",
             "Crossings", "---------", ""]
    lines += table(["Crossing", "Process", "Supply", "Temperature", "Resistors and capacitors"],
                   [corner_words(corners[name]) for name in CROSSINGS])

    lines += ["Rows against the locked limits", "------------------------------", "",
              "Each cell holds the figure and its verdict against the specification's limit. A row whose limit "
              "the specification sets at typical alone is judged here against the same limit, and its corner is "
              "given beside the limit.", ""]
    body, missed = [], []
    for entry in rows:
        cells = []
        for crossing in CROSSINGS:
            cell, problem = judge(entry, runs[entry["figure"].split(".")[0], crossing])
            cells.append(cell)
            if problem:
                failures.append(problem)
            if cell.endswith("**MISSED**"):
                missed.append(f"- {entry['name']} at {crossing}: {cell.split()[0]} {entry.get('unit', '')}".rstrip()
                              + f" against {limit_text(entry)}")
        body.append([entry["name"], limit_text(entry), *cells])
    lines += table(["Row", "Limit", *CROSSINGS], body)
    lines += ["Rows missed:", "", *missed, ""] if missed else ["No measured row was missed.", ""]

    lines += ["Figures of the benches with no row", "----------------------------------", "",
              "These benches check the block laws and the filter's shape. No locked limit applies to them.", ""]
    judged = {entry["figure"].split(".")[0] for entry in rows}
    for bench in [bench for bench in BENCHES if bench not in judged]:
        names = list(dict.fromkeys(name for crossing in CROSSINGS for name in runs[bench, crossing].figures))
        for name in REQUIRED.get(bench, ()):
            if name not in names:
                names.append(name)
        body = []
        for name in names:
            cells = []
            for crossing in CROSSINGS:
                run = runs[bench, crossing]
                value = run.figures.get(name)
                if value is None:
                    cells.append("failed" if run.problems else "no figure")
                    if name not in run.figures:
                        failures.append(f"{bench} at {crossing}: no figure {name}")
                else:
                    cells.append(f"{value[0]:.4g}" if value[0] == value[1] else f"{value[0]:.4g}..{value[1]:.4g}")
            body.append([name, *cells])
        lines += [f"``{bench}``", "", *table(["Figure", *CROSSINGS], body)]

    lines += ["Failures", "--------", ""]
    lines += [f"- {failure}" for failure in dict.fromkeys(failures)] or ["No run failed."]
    return "\n".join(lines) + "\n", failures, len(missed)


def main():
    parser = argparse.ArgumentParser(description="Run the crossing benches and print doc/crossings.rst.")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--timeout", type=float, default=900, help="seconds for one run")
    args = parser.parse_args()

    corners = {corner["name"]: corner for corner in tomllib.loads((ROOT / CONFIG).read_text())["corner"]}
    if missing := [name for name in CROSSINGS if name not in corners]:
        sys.exit(f"{CONFIG} defines no corner {', '.join(missing)}")

    # Each run has its own --out folder, so runs of one bench at two crossings cannot collide
    start = time.monotonic()
    pairs = [(bench, crossing) for crossing in CROSSINGS for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = pool.map(lambda pair: simulate(*pair, args.timeout), pairs)
        runs = {(run.bench, run.crossing): run for run in done}
    minutes = (time.monotonic() - start) / 60

    text, failures, missed = page(runs, corners, "make crossings", minutes, args.jobs)
    sys.stdout.write(text)
    print(f"crossings: {len(runs)} runs in {minutes:.1f} min, {missed} row verdicts missed, "
          f"{len(set(failures))} failures", file=sys.stderr)
    return 1 if failures or missed else 0


if __name__ == "__main__":
    sys.exit(main())
