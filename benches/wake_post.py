"""Post script of the wake benches: prints t_zero_us and t_pd_us from the deck's raw file.

    python3 benches/wake_post.py FILE ZERO_VECTOR ZERO_START PD_VECTOR PD_START

FILE is relative to $SIGNOFF_DIR; each start in seconds. On any error it prints the error to
stderr and exits non-zero, with no figure.
"""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tavmeas.raw import RawFileError, read  # noqa: E402
from tavmeas.settle import settle_time  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file")
    parser.add_argument("zero_vector")
    parser.add_argument("zero_start", type=float)
    parser.add_argument("pd_vector")
    parser.add_argument("pd_start", type=float)
    args = parser.parse_args(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        time, vectors = read(pathlib.Path(folder) / args.file)
        figures = {}
        for figure, name, start in (("t_zero_us", args.zero_vector, args.zero_start), ("t_pd_us", args.pd_vector, args.pd_start)):
            if name.lower() not in vectors:
                raise ValueError(f"no vector {name} in {args.file}")
            figures[figure] = settle_time(time, vectors[name.lower()].real, start) * 1e6
    except (RawFileError, ValueError) as error:
        print(f"wake_post: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
