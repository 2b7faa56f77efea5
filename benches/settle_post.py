"""Post script of the dark-start and range-toggle benches: prints the 1 % settling time of one
vector after each event, each within its own window of the record.

    python3 benches/settle_post.py FILE VECTOR FIGURE:START:END [FIGURE:START:END ...]

FILE is relative to $SIGNOFF_DIR; START is the event and END the end of its window, in
seconds. Each FIGURE prints in microseconds. On any error it prints the error to stderr and
exits non-zero, with no figure.
"""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tavmeas.raw import RawFileError, read  # noqa: E402
from tavmeas.settle import settle_time  # noqa: E402


def window(text):
    figure, start, end = text.split(":")
    start, end = float(start), float(end)
    if not figure.isidentifier() or not 0 <= start < end:
        raise ValueError
    return figure, start, end


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file")
    parser.add_argument("vector")
    parser.add_argument("windows", nargs="+", type=window, metavar="FIGURE:START:END")
    args = parser.parse_args(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        time, vectors = read(pathlib.Path(folder) / args.file)
        name = args.vector.lower()
        if name not in vectors:
            raise ValueError(f"no vector {args.vector} in {args.file}")
        signal = vectors[name].real
        figures = {}
        for figure, start, end in args.windows:
            if end > time[-1] * (1 + 1e-9):
                raise ValueError(f"{figure}: the record ends at {time[-1]:.4g} s, before {end:.4g} s")
            inside = time <= end
            figures[figure] = settle_time(time[inside], signal[inside], start) * 1e6
    except (RawFileError, ValueError) as error:
        print(f"settle_post: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
