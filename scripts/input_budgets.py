"""Own budgets of the input and the wake flag from signoff's run folders: input_budgets.py dark|flag|light FOLDER

dark:  FOLDER is spec/dark of a run with samples; prints the mean, sigma and mean -+ 3 sigma of dark_na.
flag:  the same for flag_margin_na, FOLDER being spec/wake_dark of a run with samples.
light: FOLDER is spec/low_light of a run at one or more corners; prints each corner's widest step of the
       cutoff from its 4 uA value, in percent.
"""

import argparse
import math
import pathlib
import re
import sys

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+\d.eE]+)\s*$")
LEVELS = ("0u2", "0u5", "1u", "2u", "6u")
# budget: (figure in each sample's log, prefix of the printed figures)
SAMPLED = {"dark": ("dark_na", "dark"), "flag": ("flag_margin_na", "flag_margin")}


def figures(text):
    """{name: value} of the 'name = number' lines that ngspice printed."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def spread(values):
    """(mean, sigma, mean - 3 sigma, mean + 3 sigma) with the sample sigma."""
    if len(values) < 2:
        raise ValueError(f"{len(values)} samples: a spread needs at least two")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def widest_step(found):
    """Largest |fc(level) / fc(4 uA) - 1| in percent, signed, and the level where it is."""
    reference = found["fc_4u_khz"]
    steps = [(100 * (found[f"fc_{level}_khz"] / reference - 1), level) for level in LEVELS]
    return max(steps, key=lambda step: abs(step[0]))


def read(path, name):
    found = figures(path.read_text())
    if name not in found:
        raise ValueError(f"{path}: no {name}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("budget", choices=["dark", "flag", "light"])
    parser.add_argument("folder", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        if args.budget in SAMPLED:
            figure, prefix = SAMPLED[args.budget]
            logs = sorted(args.folder.glob("*_sample_*/run.log"))
            if not logs:
                raise ValueError(f"{args.folder}: no sample runs")
            values = [read(log, figure)[figure] for log in logs]
            mean, sigma, low, high = spread(values)
            print(f"samples = {len(values)}")
            print(f"{prefix}_mean_na = {mean:.1f}")
            print(f"{prefix}_sigma_na = {sigma:.1f}")
            print(f"{prefix}_low_na = {low:.1f}")
            print(f"{prefix}_high_na = {high:.1f}")
        else:
            logs = sorted(log for log in args.folder.glob("*/run.log") if "_sample_" not in log.parent.name)
            if not logs:
                raise ValueError(f"{args.folder}: no corner runs")
            for log in logs:
                found = read(log, "fc_4u_khz")
                for level in LEVELS:
                    if f"fc_{level}_khz" not in found:
                        raise ValueError(f"{log}: no fc_{level}_khz")
                step, level = widest_step(found)
                print(f"{log.parent.name}_step_pct = {step:.2f}  (at {level})")
                print(f"{log.parent.name}_gain_dark = {read(log, 'gain_dark')['gain_dark']:.4f}")
    except (OSError, ValueError, KeyError) as error:
        print(f"input_budgets: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
