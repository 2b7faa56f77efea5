"""Post script of the wake, dark-start and range-toggle benches: 1 % settling times in us.

    python3 benches/settle_post.py FILE FIGURE:VECTOR:START:END [...] [--largest FIGURE]
"""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tavmeas.post import trace  # noqa: E402
from tavmeas.raw import RawFileError  # noqa: E402
from tavmeas.settle import settle_time  # noqa: E402


def window(text):
    figure, vector, start, end = text.split(":")
    start, end = float(start), float(end)
    if not figure.isidentifier() or not 0 <= start < end:
        raise ValueError
    return figure, vector, start, end


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file")
    parser.add_argument("windows", nargs="+", type=window, metavar="FIGURE:VECTOR:START:END")
    parser.add_argument("--largest", metavar="FIGURE", help="also print the longest of the times under this name")
    args = parser.parse_args(argv)
    names = [figure for figure, *_ in args.windows]
    if args.largest is not None and (not args.largest.isidentifier() or args.largest in names):
        parser.error(f"--largest needs a new figure name, not {args.largest!r}")
    figures = {}
    try:
        for figure, vector, start, end in args.windows:
            time, signal = trace(args.file, vector)
            if end > time[-1] * (1 + 1e-9):
                raise ValueError(f"{figure}: the record ends at {time[-1]:.4g} s, before {end:.4g} s")
            inside = time <= end
            figures[figure] = settle_time(time[inside], signal.real[inside], start) * 1e6
    except (RawFileError, ValueError) as error:
        print(f"settle_post: {error}", file=sys.stderr)
        return 1
    if args.largest is not None:
        figures[args.largest] = max(figures.values())
    for figure, value in figures.items():
        print(f"{figure} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
