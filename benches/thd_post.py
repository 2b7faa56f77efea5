"""Post script of a signoff THD bench: prints `thd_db = <number>` from a transient raw file.

    python3 benches/thd_post.py FILE VECTOR FREQUENCY [PERIODS]

FILE is relative to $SIGNOFF_DIR (the run's folder, where the deck wrote it), VECTOR a vector
name such as i(vout), FREQUENCY the fundamental in Hz, PERIODS the whole periods at the end of
the record to analyse (default: as many as fit). Run from the project's root. On any error it
prints the error to stderr and exits non-zero, with no figure.
"""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tavmeas.raw import RawFileError, read  # noqa: E402
from tavmeas.thd import thd_db  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file")
    parser.add_argument("vector")
    parser.add_argument("frequency", type=float)
    parser.add_argument("periods", type=int, nargs="?")
    args = parser.parse_args(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        time, vectors = read(pathlib.Path(folder) / args.file)
        name = args.vector.lower()
        if name not in vectors:
            raise ValueError(f"no vector {args.vector} in {args.file}; it holds {', '.join(vectors)}")
        if vectors[name].dtype.kind == "c":
            raise ValueError(f"{args.file} holds complex data (an ac plot), not a transient")
        value = thd_db(time, vectors[name], args.frequency, args.periods)
    except (RawFileError, ValueError) as error:
        print(f"thd_post: {error}", file=sys.stderr)
        return 1
    print(f"thd_db = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
