"""Bode plot of ac raw-file vectors, each with its -3 dB point marked.

    python3 scripts/bode.py FILE.raw OUT.png VECTOR[=LABEL] ... [--title T] [--floor DB]

A vector written OTHER.raw:VECTOR comes from another ac run, put on FILE's frequencies.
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


def draw(frequency, traces, out, title, floor=-40):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 6), dpi=100)
    for number, (label, response, fc) in enumerate(traces):
        color = f"C{number}"
        magnitude = 20 * np.log10(np.abs(response))
        phase = np.degrees(np.unwrap(np.angle(response)))
        top.semilogx(frequency, magnitude, color=color, label=f"{label}: -3 dB at {fc / 1e3:.4g} kHz")
        top.plot([fc], [magnitude[0] - 20 * math.log10(math.sqrt(2))], "o", color=color)
        phase_fc = np.interp(math.log(fc), np.log(frequency), phase)
        bottom.semilogx(frequency, phase, color=color, label=f"{label}: {phase_fc:.1f} deg at the -3 dB point")
        bottom.plot([fc], [phase_fc], "o", color=color)
        for axes in (top, bottom):
            axes.axvline(fc, color=color, linestyle=":", linewidth=1)
    top.set_ylabel("magnitude (dB)")
    top.set_ylim(floor, 5)
    top.legend(loc="lower left")
    top.set_title(title)
    bottom.set_ylabel("phase (deg)")
    bottom.legend(loc="lower left")
    bottom.set_xlabel("frequency (Hz)")
    for axes in (top, bottom):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def on_frequencies(frequency, own_frequency, response):
    """A response put on other frequencies, real and imaginary parts interpolated on log f."""
    if frequency[0] < own_frequency[0] or frequency[-1] > own_frequency[-1]:
        raise ValueError("the other run does not cover the plot's frequencies")
    log, own_log = np.log(frequency), np.log(own_frequency)
    return np.interp(log, own_log, response.real) + 1j * np.interp(log, own_log, response.imag)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file")
    parser.add_argument("out")
    parser.add_argument("vectors", nargs="+", metavar="VECTOR[=LABEL]")
    parser.add_argument("--title", default="")
    parser.add_argument("--floor", type=float, default=-40, help="lowest magnitude shown, dB")
    args = parser.parse_args(argv)
    try:
        frequency, vectors = read(args.file)
        files = {args.file: (frequency, vectors)}
        traces = []
        for word in args.vectors:
            name, _, label = word.partition("=")
            path = args.file
            if ".raw:" in name:
                path, name = name.split(".raw:", 1)
                path += ".raw"
                if path not in files:
                    files[path] = read(path)
            own_frequency, own_vectors = files[path]
            response = own_vectors.get(name.lower())
            if response is None:
                raise ValueError(f"no vector {name} in {path}; it holds {', '.join(own_vectors)}")
            if response.dtype.kind != "c":
                raise ValueError(f"{path} holds real data, not an ac plot")
            if path != args.file:
                response = on_frequencies(frequency, own_frequency, response)
            traces.append((label or name, response, cutoff(frequency, response)))
        draw(frequency, traces, args.out, args.title or pathlib.Path(args.file).name, args.floor)
    except (RawFileError, ValueError, OSError) as error:
        print(f"bode: {error}", file=sys.stderr)
        return 1
    for label, _, fc in traces:
        print(f"fc_khz = {fc / 1e3:.4f}  ({label})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
