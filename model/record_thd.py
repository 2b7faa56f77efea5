"""THD of the models against input amplitude, with transistor points: the filter as doc/records/thd_amplitude.csv and
doc/thd_amplitude.png, the section as doc/records/thd_amplitude_biquad.csv and doc/thd_amplitude_biquad.png."""

import math
import sys
import time

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from records import ROOT, RunError, comment_line, model_runs, simulate  # noqa: E402
from tavmeas.raw import RawFileError, read  # noqa: E402
from tavmeas.thd import thd_db  # noqa: E402

AMPLITUDES = (0.5, 1, 2, 3, 4, 5, 6, 6.4, 7, 7.6)
TRANSISTOR_AMPLITUDES = (4, 6.4)
CHECK = 4
FREQUENCY = 100e3
PERIODS = 4
POINTS = 4096
LIMIT = -40
OUTPUTS = {"tavsqrtfilter": ("thd", ROOT / "doc" / "records" / "thd_amplitude.csv", ROOT / "doc" / "thd_amplitude.png"),
           "tavsqrtbiquad": ("thd_biquad", ROOT / "doc" / "records" / "thd_amplitude_biquad.csv",
                             ROOT / "doc" / "thd_amplitude_biquad.png")}
WORK = ROOT / "build" / "records"


def measure(raw):
    time_axis, vectors = read(raw)
    if "i(vout)" not in vectors:
        raise RunError(f"{raw.name}: no i(vout)")
    return thd_db(time_axis, vectors["i(vout)"], FREQUENCY, PERIODS, points=POINTS)


def draw(model, transistors, run, out):
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    amplitudes = sorted(model)
    axes.plot(amplitudes, [model[a] for a in amplitudes], "o-", markersize=4, label="Verilog-A model")
    points = sorted(transistors)
    axes.plot(points, [transistors[a] for a in points], "s", markersize=8, markerfacecolor="none",
              markeredgewidth=1.5, label=f"transistors, {run.gm_core}")
    axes.axhline(LIMIT, color="C3", linestyle="--", linewidth=1, label=f"limit {LIMIT} dB")
    axes.set_xlabel("input amplitude (uA p-p, on 4 uA DC)")
    axes.set_ylabel("THD of Iout (dB)")
    axes.set_xlim(0, 8)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right")
    axes.set_title(f"{run.design.name} THD at 100 kHz, fast range, {run.corner} (make record-thd)", fontsize=11)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def record(run, argv):
    start = time.monotonic()
    folder, csv, png = OUTPUTS[run.design.name]
    outputs = simulate(run, WORK / folder, "record_thd.sp", {"transistors": TRANSISTOR_AMPLITUDES, "model": AMPLITUDES},
                       ".raw", lambda amplitude, raw: {"peak": f"{amplitude / 2:g}u", "raw": raw})
    model = {a: measure(raw) for a, raw in outputs["model"].items()}
    transistors = {a: measure(raw) for a, raw in outputs["transistors"].items()}

    # the check before the record is published
    difference = model[CHECK] - transistors[CHECK]
    print(f"thd at {CHECK} uA p-p, model minus transistors: {difference:+.2f} dB "
          f"(model {model[CHECK]:.2f} dB, transistors {transistors[CHECK]:.2f} dB)")
    for amplitude in TRANSISTOR_AMPLITUDES:
        if abs(model[amplitude] - transistors[amplitude]) > 3:
            print(f"note: the model misses the transistors by more than 3 dB at {amplitude:g} uA p-p")

    print("amplitude_ua_pp  model_thd_db  transistor_thd_db")
    rows = []
    for amplitude in AMPLITUDES:
        measured = f"{transistors[amplitude]:.2f}" if amplitude in transistors else ""
        rows.append(f"{amplitude:g},{model[amplitude]:.2f},{measured}")
        print(f"{amplitude:15g}  {model[amplitude]:12.2f}  {measured:>17}")

    if not all(math.isfinite(value) for value in [*model.values(), *transistors.values()]):
        raise RunError("a THD figure is not finite")
    csv.parent.mkdir(parents=True, exist_ok=True)
    lines = [comment_line("record-thd", "model/record_thd.py", argv, run),
             f"# sine at 100 kHz on 4 uA DC, fast range, tran 5n 110u, thd_db over the last {PERIODS} periods, "
             f"{POINTS} points",
             "amplitude_ua_pp,model_thd_db,transistor_thd_db", *rows]
    csv.write_text("\n".join(lines) + "\n")
    draw(model, transistors, run, png)
    print(f"wrote {csv.relative_to(ROOT)} and {png.relative_to(ROOT)} in {time.monotonic() - start:.0f} s")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    for run in model_runs(argv, __doc__):
        record(run, argv)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, RawFileError, ValueError, OSError) as error:
        print(f"record_thd: {error}", file=sys.stderr)
        sys.exit(1)
