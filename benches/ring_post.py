"""Post script of the loop bench: damping of a node's ringing after a current step.

    python3 benches/ring_post.py FILE VECTOR START PREFIX
prints PREFIX_ratio and PREFIX_damping.
"""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tavmeas.post import trace  # noqa: E402
from tavmeas.raw import RawFileError  # noqa: E402
from tavmeas.ring import ring_damping  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file")
    parser.add_argument("vector")
    parser.add_argument("start", type=float)
    parser.add_argument("prefix")
    args = parser.parse_args(argv)
    if not args.prefix.isidentifier():
        parser.error(f"the prefix must be a figure name, not {args.prefix!r}")
    try:
        time, signal = trace(args.file, args.vector)
        ratio, damping = ring_damping(time, signal.real, args.start)
    except (RawFileError, ValueError) as error:
        print(f"ring_post: {error}", file=sys.stderr)
        return 1
    print(f"{args.prefix}_ratio = {ratio:.4f}")
    print(f"{args.prefix}_damping = {damping:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
