"""Post script of the THD benches: thd_db from a transient raw file in $SIGNOFF_DIR.

    python3 benches/thd_post.py FILE VECTOR FREQUENCY [PERIODS]
"""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tavmeas.post import trace  # noqa: E402
from tavmeas.raw import RawFileError  # noqa: E402
from tavmeas.thd import thd_db  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file")
    parser.add_argument("vector")
    parser.add_argument("frequency", type=float)
    parser.add_argument("periods", type=int, nargs="?")
    args = parser.parse_args(argv)
    try:
        time, signal = trace(args.file, args.vector)
        if signal.dtype.kind == "c":
            raise ValueError(f"{args.file} holds complex data (an ac plot), not a transient")
        value = thd_db(time, signal, args.frequency, args.periods)
    except (RawFileError, ValueError) as error:
        print(f"thd_post: {error}", file=sys.stderr)
        return 1
    print(f"thd_db = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
