"""Plot of output currents against time, from the wake and first_order benches.

    python3 scripts/plot_wake.py FILE.raw OUT.png VECTOR[@START]=LABEL ... [--title T]

A trace with @START (in seconds) is drawn from that time on, so that each instance is shown from
its own start (a supply ramp at 0, a power-down release later).
"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tavmeas.raw import RawFileError, read  # noqa: E402


def from_start(time, values, start):
    """The part of a trace at or after start."""
    keep = time >= start
    if not keep.any():
        raise ValueError(f"the record ends before {start} s")
    return time[keep], values[keep]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file")
    parser.add_argument("out")
    parser.add_argument("vectors", nargs="+", metavar="VECTOR[@START]=LABEL")
    parser.add_argument("--title", default="")
    parser.add_argument("--ymax", type=float, help="top of the current axis in uA")
    args = parser.parse_args(argv)
    try:
        time, vectors = read(args.file)
        figure, axes = plt.subplots(figsize=(8, 4), dpi=100)
        for word in args.vectors:
            name, _, label = word.partition("=")
            name, _, start = name.partition("@")
            if name.lower() not in vectors:
                raise ValueError(f"no vector {name} in {args.file}")
            shown, values = from_start(time, vectors[name.lower()].real, float(start) if start else 0.0)
            axes.plot(shown * 1e6, values * 1e6, label=label or name)
        axes.set_xlabel("time (us)")
        axes.set_ylabel("Iout (uA)")
        if args.ymax is not None:
            axes.set_ylim(top=args.ymax)
        axes.grid(True, linewidth=0.3)
        axes.legend()
        axes.set_title(args.title)
        figure.tight_layout()
        figure.savefig(args.out)
        plt.close(figure)
    except (RawFileError, ValueError, OSError) as error:
        print(f"plot_wake: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
