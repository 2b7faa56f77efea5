"""Bode plot of one vector of an ac raw file, with its -3 dB point marked.

    python3 scripts/bode.py FILE.raw VECTOR OUT.png [--title T]

Draws magnitude (dB) and phase (degrees) against frequency on a log axis to an 800x600 px
PNG and prints `fc_khz = ...`, the -3 dB cutoff relative to the gain at the lowest frequency.
"""

import argparse
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tavmeas.cutoff import cutoff  # noqa: E402
from tavmeas.raw import RawFileError, read  # noqa: E402


def draw(frequency, response, fc, out, title):
    magnitude = 20 * np.log10(np.abs(response))
    phase = np.degrees(np.unwrap(np.angle(response)))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 6), dpi=100)
    top.semilogx(frequency, magnitude)
    top.plot([fc], [magnitude[0] - 20 * math.log10(math.sqrt(2))], "o", color="C3")
    top.axvline(fc, color="C3", linestyle=":", linewidth=1)
    top.annotate(f"-3 dB at {fc / 1e3:.4g} kHz", (fc, magnitude[0] - 3), xytext=(8, 8), textcoords="offset points")
    top.set_ylabel("magnitude (dB)")
    top.set_title(title)
    bottom.semilogx(frequency, phase)
    bottom.axvline(fc, color="C3", linestyle=":", linewidth=1)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axes in (top, bottom):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file")
    parser.add_argument("vector")
    parser.add_argument("out")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        frequency, vectors = read(args.file)
        response = vectors.get(args.vector.lower())
        if response is None:
            raise ValueError(f"no vector {args.vector} in {args.file}; it holds {', '.join(vectors)}")
        if response.dtype.kind != "c":
            raise ValueError(f"{args.file} holds real data, not an ac plot")
        fc = cutoff(frequency, response)
        draw(frequency, response, fc, args.out, args.title or f"{args.vector} ({pathlib.Path(args.file).name})")
    except (RawFileError, ValueError, OSError) as error:
        print(f"bode: {error}", file=sys.stderr)
        return 1
    print(f"fc_khz = {fc / 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
