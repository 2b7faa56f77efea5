"""Shared parts of the model records: the model benches' run folders, the decks and their runs."""

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT))

from fit import TRANSISTOR_FILES, RunError, run_deck  # noqa: E402
from fit_biquad import BENCH_SHARED, SECTION_FILES, section_ac_decks, section_failure  # noqa: E402

DECKS = ROOT / "model" / "decks"
# the section's ac bench, shared by bq_ac_fast.sp and bq_ac_slow.sp: its operating point's options
SECTION_BENCH = BENCH_SHARED
# the machine is shared
WORKERS = 2


class Design:
    """A top whose model a bench fits: its configuration and bench, and the transistor cell with its files."""

    def __init__(self, name, config, bench, files, integrators):
        self.name = name
        self.config = config
        self.bench = bench
        self.files = files
        self.integrators = integrators

    def runs(self, config=None):
        config = config or self.config
        return ROOT / "build" / "signoff" / f"{Path(config).stem}.sim.{self.bench}" / "spec" / self.bench

    def run_files(self):
        return ("header.spice", "cells.spice", "model_params.spice", f"{self.name}.osdi")


# each integrator with the top's net on its waking port
FILTER = Design("tavsqrtfilter", "signoff/tavsqrtfilter.toml", "model", TRANSISTOR_FILES, {"xint": "waking"})
SECTION = Design("tavsqrtbiquad", "signoff/tavsqrtbiquad.toml", "bq_model", SECTION_FILES,
                 {"xa": "wakinga", "xb": "wakingb"})


class ModelRun:
    """The model bench's run folder at one corner, and how it came about."""

    def __init__(self, folder, given, design=FILTER, config=None):
        self.folder = Path(folder).resolve()
        self.given = given
        self.design = design
        self.config = config or design.config
        missing = [name for name in design.run_files() if not (self.folder / name).is_file()]
        if missing:
            raise RunError(f"{self.folder}: no {', '.join(missing)}")
        first = (self.folder / "header.spice").read_text().split("\n", 1)[0]
        if not first.startswith("* ") or len(first.split()) != 2:
            raise RunError(f"{self.folder}/header.spice does not open with its corner: {first!r}")
        self.corner = first.split()[1]
        cells = (self.folder / "cells.spice").read_text()
        self.gm_core = "gm_core extracted" if "* gm_core, extracted" in cells else "gm_core schematic"

    @classmethod
    def fit(cls, corner, design=FILTER, config=None):
        config = config or design.config
        command = ["signoff", "sim", config, design.bench, "--corner", corner]
        print(" ".join(command), flush=True)
        start = time.monotonic()
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output = (result.stdout + result.stderr).strip()
        if result.returncode != 0:
            raise RunError(f"signoff sim {design.bench}: exit {result.returncode}\n{output[-2000:]}")
        for line in output.splitlines():
            if line.startswith(f"{design.bench} {corner}:") or line.startswith("row "):
                print(f"  {line}")
        print(f"  {time.monotonic() - start:.0f} s", flush=True)
        run = cls(design.runs(config) / corner, given=False, design=design, config=config)
        if run.corner != corner:
            raise RunError(f"{run.folder} holds corner {run.corner}, not {corner}")
        return run

    def source(self):
        """Where the model came from, for a record's comment line."""
        if self.given:
            try:
                folder = self.folder.relative_to(ROOT)
            except ValueError:
                folder = self.folder
            return f"model fitted at {self.corner} in {folder}"
        return (f"model fitted at {self.corner} by signoff sim {self.config} {self.design.bench} "
                f"--corner {self.corner}")

    def includes(self, kind):
        if kind == "model":
            return [self.folder / "header.spice", ROOT / "benches" / "fixture.spice",
                    self.folder / "model_params.spice"]
        return [self.folder / "header.spice", self.folder / "cells.spice", *(ROOT / name for name in self.design.files)]

    def deck(self, template, kind, **values):
        """A record deck for the model or the transistor top, from its template in model/decks."""
        name = self.design.name
        if kind == "model":
            prefix, cell, load = "n", f"{name}_model", f"pre_osdi {self.folder / f'{name}.osdi'}"
        elif kind == "transistors":
            prefix, cell, load = "x", name, ""
        else:
            raise ValueError(f"no deck kind {kind}")
        text = (DECKS / template).read_text()
        start, check = "", ""
        if kind == "transistors" and self.design is SECTION:
            # The wake window sets the section's flags at an operating point, so they need no nodeset; the
            # operating point is taken as the ac bench takes it: its optran line (no transient fallback) and
            # any .options of its own
            bench = SECTION_BENCH.read_text()
            options, optran = (re.findall(pattern, bench, re.M) for pattern in (r"^\.options .*$", r"^optran .*$"))
            if len(optran) != 1:
                raise RunError(f"{SECTION_BENCH.name}: {len(optran)} optran lines, not one")
            start = "\n".join(options)
            load = optran[0]
        elif kind == "transistors":
            # The wake flags are latches: the operating point starts them awake.
            # ngspice drops a nodeset on a missing node with a warning only, so each node is printed after
            # an operating point of its own, where a name that has gone fails the run.
            names = re.findall(r"\$\{prefix\}(\w+)", text)
            nodes = {f"v(x{name}.{waking})": "0" for name in names for waking in self.design.integrators.values()}
            for name in names:
                for integrator in self.design.integrators:
                    nodes[f"v(x{name}.{integrator}.xflag.wcmp)"] = "{vdd}"
                    nodes[f"v(x{name}.{integrator}.awake)"] = "{vdd}"
            start = ".nodeset " + " ".join(f"{node}={value}" for node, value in nodes.items())
            check = "op\nprint " + " ".join(nodes)
        return Template(text).substitute(values, design=self.design.name, kind=kind, prefix=prefix, cell=cell,
                                         load=load, start=start, check=check,
                                         includes="\n".join(f".include {path}" for path in self.includes(kind)))

    def section_ac(self, current, data):
        """The section's ac bench at I0 = Iin = current (uA), on this run's corner and cells: one deck a range,
        {range: (its data file, named after data with the range, and its text)}."""
        stem = data[:-len(".txt")] if data.endswith(".txt") else data
        decks = section_ac_decks(self.includes("transistors"), stem, current=current * 1e-6)
        return {name: (output, text) for name, (_, output, text) in decks.items()}


def comment_line(target, script, argv, run):
    """First line of a record: the command that wrote it and where its figures come from."""
    command = f"make {target}" if not argv else " ".join(["python3", script, *argv])
    return f"# {command}: {run.source()}; transistors at {run.corner}, {run.gm_core}; written by {script}"


def run_all(workdir, jobs, explain=None):
    """Run (name, text, outputs) decks, two at a time; {name: seconds}. The first failure stops the rest.
    explain(name, log), where given, may word a failed run's error from its log."""
    workdir.mkdir(parents=True, exist_ok=True)
    seconds = {}

    def one(name, text, outputs):
        start = time.monotonic()
        try:
            run_deck(workdir, name, text, outputs)
        except RunError as error:
            log = workdir / f"{name}.log"
            reason = explain(name, log.read_text()) if explain and log.exists() else None
            raise (reason or error) from None
        # ngspice ignores a model parameter it does not know, with only a warning
        for line in (workdir / f"{name}.log").read_text().splitlines():
            if "unrecognized parameter" in line or "Model issue" in line:
                raise RunError(f"{name}: {line.strip()}")
        seconds[name] = time.monotonic() - start
        print(f"  {name}: {seconds[name]:.0f} s", flush=True)

    with ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(one, *job) for job in jobs]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in done if future.exception() is not None]
        if failed:
            for future in futures:
                future.cancel()
            raise failed[0].exception()
    return seconds


def tag(value):
    return f"{value:g}u".replace(".", "p")


def model_runs(argv, description):
    """The model bench's run folders that --run and --section-run name, or new fits at --corner, one at a time."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", help="run folder of the filter's model bench, instead of running it")
    parser.add_argument("--section-run", help="run folder of the section's model bench, instead of running it")
    parser.add_argument("--section-config", default=SECTION.config, help="configuration with the section's bench")
    args = parser.parse_args(argv)
    for folder, design, config in ((args.run, FILTER, None), (args.section_run, SECTION, args.section_config)):
        if folder:
            yield ModelRun(folder, given=True, design=design, config=config)
        else:
            yield ModelRun.fit(args.corner, design, config)


def simulate(run, workdir, template, points, suffix, values, transistor_deck=None):
    """One deck a point, {kind: {point: output file}}; values(point, output) fills the template, and
    transistor_deck(point, output), where given, writes the transistor decks instead: {key: (output file, text)}
    for a point, whose outputs are then {key: output file}. The transistor decks go first, as they take longest."""
    jobs, outputs = [], {}
    for kind in ("transistors", "model"):
        for point in points[kind]:
            output = f"{kind}_{tag(point)}{suffix}"
            if kind == "transistors" and transistor_deck:
                decks = transistor_deck(point, output)
                jobs += [(name, text, [name]) for name, text in decks.values()]
                outputs.setdefault(kind, {})[point] = {key: workdir / name for key, (name, _) in decks.items()}
                continue
            jobs.append((output, run.deck(template, kind, **values(point, output)), [output]))
            outputs.setdefault(kind, {})[point] = workdir / output
    print(f"{len(jobs)} runs in {workdir.relative_to(ROOT)}", flush=True)
    # the section's transistor decks take their operating point as its ac bench does, with no transient fallback
    section = {name for name, *_ in jobs if name.startswith("transistors_")} if run.design is SECTION else set()
    run_all(workdir, jobs, lambda name, log: section_failure(name, log) if name in section else None)
    return outputs
