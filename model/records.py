"""Shared parts of the model records: the model bench's run folder, the decks and their runs."""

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

CONFIG = "signoff/tavsqrtfilter.toml"
DECKS = ROOT / "model" / "decks"
RUNS = ROOT / "build" / "signoff" / "tavsqrtfilter.sim.model" / "spec" / "model"
RUN_FILES = ("header.spice", "cells.spice", "model_params.spice", "tavsqrtfilter.osdi")
# the machine is shared
WORKERS = 2


class ModelRun:
    """The model bench's run folder at one corner, and how it came about."""

    def __init__(self, folder, given):
        self.folder = Path(folder).resolve()
        self.given = given
        missing = [name for name in RUN_FILES if not (self.folder / name).is_file()]
        if missing:
            raise RunError(f"{self.folder}: no {', '.join(missing)}")
        first = (self.folder / "header.spice").read_text().split("\n", 1)[0]
        if not first.startswith("* ") or len(first.split()) != 2:
            raise RunError(f"{self.folder}/header.spice does not open with its corner: {first!r}")
        self.corner = first.split()[1]
        cells = (self.folder / "cells.spice").read_text()
        self.gm_core = "gm_core extracted" if "* gm_core, extracted" in cells else "gm_core schematic"

    @classmethod
    def fit(cls, corner):
        command = ["signoff", "sim", CONFIG, "model", "--corner", corner]
        print(" ".join(command), flush=True)
        start = time.monotonic()
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output = (result.stdout + result.stderr).strip()
        if result.returncode != 0:
            raise RunError(f"signoff sim model: exit {result.returncode}\n{output[-2000:]}")
        for line in output.splitlines():
            if line.startswith(f"model {corner}:") or line.startswith("row "):
                print(f"  {line}")
        print(f"  {time.monotonic() - start:.0f} s", flush=True)
        run = cls(RUNS / corner, given=False)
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
        return f"model fitted at {self.corner} by signoff sim {CONFIG} model --corner {self.corner}"

    def deck(self, template, kind, **values):
        """A record deck for the model or the transistor filter, from its template in model/decks."""
        if kind == "model":
            includes = [self.folder / "header.spice", ROOT / "benches" / "fixture.spice",
                        self.folder / "model_params.spice"]
            prefix, cell = "n", "tavsqrtfilter_model"
            load = f"pre_osdi {self.folder / 'tavsqrtfilter.osdi'}"
        elif kind == "transistors":
            includes = [self.folder / "header.spice", self.folder / "cells.spice"]
            includes += [ROOT / name for name in TRANSISTOR_FILES]
            prefix, cell, load = "x", "tavsqrtfilter", ""
        else:
            raise ValueError(f"no deck kind {kind}")
        # The transistor filter's wake flag is a latch: its operating point starts it awake.
        text = (DECKS / template).read_text()
        names = re.findall(r"\$\{prefix\}(\w+)", text)
        start = "" if kind == "model" else ".nodeset " + " ".join(
            f"v(x{name}.xint.waking)=0 v(x{name}.xint.xflag.wcmp)={{vdd}} v(x{name}.xint.awake)={{vdd}}" for name in names)
        return Template(text).substitute(values, kind=kind, prefix=prefix, cell=cell, load=load, start=start,
                                         includes="\n".join(f".include {path}" for path in includes))


def comment_line(target, script, argv, run):
    """First line of a record: the command that wrote it and where its figures come from."""
    command = f"make {target}" if not argv else " ".join(["python3", script, *argv])
    return f"# {command}: {run.source()}; transistors at {run.corner}, {run.gm_core}; written by {script}"


def run_all(workdir, jobs):
    """Run (name, text, outputs) decks, two at a time; {name: seconds}. The first failure stops the rest."""
    workdir.mkdir(parents=True, exist_ok=True)
    seconds = {}

    def one(name, text, outputs):
        start = time.monotonic()
        run_deck(workdir, name, text, outputs)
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


def model_run(argv, description):
    """The model bench's run folder that --run names, or a new fit at --corner."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", help="run folder of the model bench, instead of running it")
    args = parser.parse_args(argv)
    return ModelRun(args.run, given=True) if args.run else ModelRun.fit(args.corner)


def simulate(run, workdir, template, points, suffix, values):
    """One deck a point, {kind: {point: output file}}; values(point, output) fills the template.
    The transistor decks go first, as they take longest."""
    jobs, outputs = [], {}
    for kind in ("transistors", "model"):
        for point in points[kind]:
            output = f"{kind}_{tag(point)}{suffix}"
            jobs.append((output, run.deck(template, kind, **values(point, output)), [output]))
            outputs.setdefault(kind, {})[point] = workdir / output
    print(f"{len(jobs)} runs in {workdir.relative_to(ROOT)}", flush=True)
    run_all(workdir, jobs)
    return outputs
