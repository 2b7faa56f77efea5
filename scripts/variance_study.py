"""Share of the gain variance at fc/10 carried by each device group: variance_study.py [--jobs 3] [--samples 60]"""

import argparse
import concurrent.futures
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]

# group: (cell file, instance names)
GROUPS = {
    "quad": ("gm_quad.spice", r"xm[1-4]"),
    "shifter devices": ("vth_shift.spice", r"xml\w+"),
    "shifter sources and sinks": ("vth_shift.spice", r"xib\w+"),
    "isolator shunts and copies": ("isolator.spice", r"x(sh|cp)\w*"),
    "input and matched z mirrors": ("integrator.spice", r"x(pin|pin2|nint|ninb|nin2t|nin2b|pz|pz2|not|nob|no2t|no2b)"),
    "Iout copies": ("integrator.spice", r"x(mf|mfa|mc1|mc2|mpl|px|px1|px2)"),
    "offset units": ("offset.spice", r"x(sn\w+|sp[tb]|pret\w*)"),
    "zn mirror": ("integrator.spice", r"xnz\w+"),
    "divider output pair and bleed": ("sqdiv.spice", r"x(mq|mq2|bl)"),
    "bias": ("bias.spice", r"x(n0|n1|p0|pa|pb)\w+"),
}

SPREAD = re.compile(r"row (gain_tenth_\w+)_mismatch, .*?(\d+) values from ([-\d.e+]+) to ([-\d.e+]+)")


def run(name, pattern, folder, samples):
    work = pathlib.Path(folder) / re.sub(r"\W+", "_", name)
    shutil.copytree(ROOT, work, ignore=shutil.ignore_patterns("build", ".git", "spec", "__pycache__"))
    # mult=10000 enters only the kit's mismatch term, so it switches the group's mismatch off. The
    # seeds are the sign-off's own: the other devices draw the same values, and the drop in
    # variance is the group's share.
    if pattern:
        file, instances = pattern
        path = work / "cells" / file
        lines = path.read_text().splitlines()
        hits = 0
        for index, line in enumerate(lines):
            if re.match(rf"^({instances})\s", line):
                body, _, comment = line.partition("$")
                lines[index] = body.rstrip() + " mult=10000" + (f"  ${comment}" if comment else "")
                hits += 1
        if not hits:
            raise ValueError(f"{name}: no instance matches {instances} in {file}")
        path.write_text("\n".join(lines) + "\n")
    result = subprocess.run(
        ["signoff", "sim", "signoff/tavsqrtfilter.toml", "ac", "--corner", "tt", "--samples", str(samples), "-j", "2",
         "--schematic"],
        cwd=work, capture_output=True, text=True, timeout=1800)
    sigmas = {}
    for row, _count, low, high in SPREAD.findall(result.stdout):
        sigmas[row] = (float(high) - float(low)) / 6
    if len(sigmas) != 2:
        raise ValueError(f"{name}: no mismatch spread in the output:\n{result.stdout}{result.stderr}")
    return sigmas


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--samples", type=int, default=60)
    args = parser.parse_args(argv)
    cases = {"all devices": None, **GROUPS}
    with tempfile.TemporaryDirectory() as folder, \
            concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {name: pool.submit(run, name, pattern, folder, args.samples) for name, pattern in cases.items()}
        results = {name: future.result() for name, future in futures.items()}
    base = results.pop("all devices")
    pooled = sum(value ** 2 for value in base.values()) / 2
    print(f"pooled sigma {100 * pooled ** 0.5:.2f} % "
          f"(fast {100 * base['gain_tenth_fast']:.2f} %, slow {100 * base['gain_tenth_slow']:.2f} %)")
    print("| group | share of the variance |")
    print("|---|---|")
    for name, sigmas in results.items():
        rest = sum(value ** 2 for value in sigmas.values()) / 2
        print(f"| {name} | {100 * (pooled - rest) / pooled:.0f} % |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
