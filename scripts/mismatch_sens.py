"""Gain mismatch at fc/10 by device, from gate offsets: mismatch_sens.py RUN_FOLDER [--jobs 4]

RUN_FOLDER is an ac run at one corner with no samples (spec/ac/tt of `signoff sim CONFIG ac --corner tt
--samples 0`). Each MOS of the fast-range filter gets a 0 V source in series with its gate; stepping it by
2 mV moves the device as a Vth shift would, and the change in the gain at fc/10 over the kit's own
sigma(Vth) = A/sqrt(W L) gives that device's share of the variance. The sum is the linear estimate of the
sigma that the mismatch samples measure, with no sampling noise.
"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

MOS = re.compile(r"sky130_fd_pr__([np]fet_01v8(?:_lvt|_hvt)?)$", re.IGNORECASE)
STEP = 2e-3
TOP = "xfast"
OUTPUT = "i(voutf)"


def joined(text):
    """Lines with '+' continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.split("$")[0].rstrip())
    return lines


def matching_constants(pdk_root):
    """Kit sigma(Vth) times sqrt(W L) by model, in V um, from its global model file."""
    path = pathlib.Path(pdk_root) / "sky130A/libs.tech/combined/continuous/models_global.spice"
    found = dict(re.findall(r"sw_mm_vth0_sky130_fd_pr__(\w+)\s*=\s*([-\d.e+]+)", path.read_text()))
    if not found:
        raise ValueError(f"no matching constants in {path}")
    return {model.lower(): float(value) for model, value in found.items()}


def parse(lines):
    """{subckt: [instance line words]} and the top-level instance lines."""
    cells, top, current = {}, [], None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            cells[current] = {"ports": words[2:], "body": []}
        elif head == ".ends":
            current = None
        elif current is not None:
            cells[current]["body"].append(words)
        elif head.startswith("x"):
            top.append(words)
    return cells, top


def instance_model(words):
    """(nodes, model, params) of an x line: the model is the last word before the first key=value."""
    positional = [word for word in words[1:] if "=" not in word]
    params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    return positional[:-1], positional[-1].lower(), params


def gate_sources(cells, top, constants):
    """Rewrite every kit MOS with a gate source; return the new subckt texts and the sources under TOP."""
    texts, devices = {}, {}
    for name, cell in cells.items():
        body = []
        for words in cell["body"]:
            if words[0].lower().startswith("x"):
                nodes, model, params = instance_model(words)
                kind = MOS.match(model)
                if kind and len(nodes) == 4:
                    source = "vmm" + words[0].lower()
                    gate = "mm_" + words[0].lower()
                    line = [words[0], nodes[0], gate, nodes[2], nodes[3]] + words[5:]
                    body.append(" ".join(line))
                    body.append(f"{source} {gate} {nodes[1]} dc 0")
                    width, length = float(params["w"]), float(params["l"])
                    mult = float(params.get("mult", 1))
                    sigma = constants[kind.group(1).lower()] / math.sqrt(width * length * mult)
                    devices.setdefault(name, []).append((source, words[0].lower(), sigma))
                    continue
            body.append(" ".join(words))
        texts[name] = f".subckt {name} {' '.join(cell['ports'])}\n" + "\n".join(body) + "\n.ends\n"

    def walk(cell, path):
        for source, device, sigma in devices.get(cell, []):
            yield f"v.{path}.{source}", f"{path}.{device}", sigma
        for words in cells[cell]["body"]:
            if words[0].lower().startswith("x"):
                _nodes, model, _params = instance_model(words)
                if model in cells:
                    yield from walk(model, f"{path}.{words[0].lower()}")

    for words in top:
        if words[0].lower() == TOP:
            _nodes, model, _params = instance_model(words)
            return texts, list(walk(model, TOP))
    raise ValueError(f"no {TOP} instance at the top of the run")


def deck(header, sources, frequency):
    control = ["set num_threads=1", "set numdgt=12", f"ac lin 1 {frequency} {frequency}",
               f"let g = abs({OUTPUT})", 'echo "gain of nominal"', "print g"]
    for source, _path, _sigma in sources:
        control += [f"alter @{source}[dc] = {STEP}", f"ac lin 1 {frequency} {frequency}",
                    f"let g = abs({OUTPUT})", f'echo "gain of {source}"', "print g", f"alter @{source}[dc] = 0"]
    return header + ".control\n" + "\n".join(control) + "\n.endc\n.end\n"


def run(folder, text):
    (folder / "sens.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "sens.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=3600)
    values, current = {}, None
    for line in result.stdout.splitlines():
        named = re.match(r"gain of (\S+)$", line.strip())
        value = re.match(r"g\s*=\s*([-\d.e+]+)$", line.strip())
        if named:
            current = named.group(1)
        elif value and current:
            values[current], current = value.group(1), None
    if "nominal" not in values:
        raise RuntimeError(f"ngspice gave no nominal gain in {folder}:\n{result.stdout[-2000:]}"
                           f"{result.stderr[-2000:]}")
    return {key: float(value) for key, value in values.items()}


def linear_shares(results, sources):
    """(variance of the relative gain, [(its part, device path)]) from the gains each run printed."""
    nominal = results[0]["nominal"]
    shares = []
    for source, path, sigma in sources:
        values = [result[source] for result in results if source in result]
        if not values:
            raise RuntimeError(f"no gain for {source}, even on a second run")
        shares.append(((values[0] - nominal) / STEP / nominal * sigma, path))
    return sum(part ** 2 for part, _path in shares), shares


def group_of(path):
    """xfast.xgm1.xsa.xml3b -> gm1 xsa.xml3 (units of a device count together)."""
    parts = path.split(".")[1:]
    block = parts[0][1:]
    if block in ("sd1", "sd2") and len(parts) > 2 and parts[1] == "xcore":
        parts = parts[1:]
    device = re.sub(r"[a-d]$", "", parts[-1]) if re.match(r"x(ml[123]|sh|n0t|n0b|n1t|n1b)", parts[-1]) else parts[-1]
    return block, ".".join(parts[1:-1] + [device])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_folder", type=pathlib.Path)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--frequency", type=float, help="default: a tenth of the nominal fast cutoff")
    parser.add_argument("--top", type=int, default=25, help="devices to list")
    args = parser.parse_args(argv)

    run_sp = (args.run_folder / "run.sp").read_text()
    cells_text = (args.run_folder / "cells.spice").read_text()
    if ".param MC_MM_SWITCH=0" not in run_sp.replace(" = ", "="):
        raise ValueError("the run draws mismatch samples: use a nominal run (--samples 0)")
    frequency = args.frequency
    if frequency is None:
        log = (args.run_folder / "run.log").read_text()
        found = re.search(r"fc_fast\s*=\s*([-\d.e+]+)", log)
        if not found:
            raise ValueError("the run's log has no fc_fast")
        frequency = float(found.group(1)) / 10

    constants = matching_constants(os.environ.get("PDK_ROOT", "/opt/pdk"))
    header_lines = run_sp.split(".control")[0]
    cells, top = parse(joined(cells_text) + joined(header_lines.replace(".include cells.spice", "")))
    texts, sources = gate_sources(cells, top, constants)

    # The header keeps the kit includes and bench elements; every project subckt is written anew.
    kept, inside = [], False
    for line in header_lines.splitlines():
        lower = line.strip().lower()
        if lower.startswith(".subckt"):
            inside = True
        if not inside and lower != ".include cells.spice":
            kept.append(line)
        if lower.startswith(".ends"):
            inside = False
    header = "\n".join(kept) + "\n" + "".join(texts.values())
    header = header.replace(".option ", ".option reltol=1e-5 ", 1)

    chunks = [sources[index::args.jobs] for index in range(args.jobs)]
    with tempfile.TemporaryDirectory() as scratch, \
            concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        folders = []
        for index in range(args.jobs):
            folder = pathlib.Path(scratch) / f"part{index}"
            shutil.copytree(args.run_folder, folder)
            folders.append(folder)
        results = list(pool.map(run, folders, [deck(header, chunk, frequency) for chunk in chunks]))

        # ngspice does not always reach the end of a long list: what it left out runs once more
        missing = [entry for entry in sources if not any(entry[0] in result for result in results)]
        if missing:
            print(f"{len(missing)} sources again", file=sys.stderr)
            results.append(run(folders[0], deck(header, missing, frequency)))

    variance, shares = linear_shares(results, sources)
    nominal = results[0]["nominal"]
    print(f"gain at {frequency / 1e3:.1f} kHz: {nominal:.5f}; linear sigma {100 * math.sqrt(variance):.2f} % "
          f"over {len(shares)} devices of {TOP}")

    groups = {}
    for part, path in shares:
        block, device = group_of(path)
        groups.setdefault(device, {}).setdefault(block, 0.0)
        groups[device][block] += part ** 2
    print("| device | share | by block |")
    print("|---|---|---|")
    ranked = sorted(groups.items(), key=lambda item: -sum(item[1].values()))
    for device, blocks in ranked[:args.top]:
        total = sum(blocks.values())
        spread = ", ".join(f"{block} {100 * value / variance:.1f}" for block, value in sorted(blocks.items()))
        print(f"| {device} | {100 * total / variance:.1f} % | {spread} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
