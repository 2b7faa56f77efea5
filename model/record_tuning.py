"""Cutoff of the models against I0 in both ranges, with transistor points: the filter as doc/records/tuning.csv and
doc/tuning.png, the section as doc/records/tuning_biquad.csv and doc/tuning_biquad.png."""

import math
import sys
import time

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from fit import cutoff, read_complex  # noqa: E402
from records import ROOT, SECTION, RunError, comment_line, model_runs, simulate  # noqa: E402

CURRENTS = (1, 1.4, 2, 2.8, 4, 5.7, 8, 11.3, 16)
TRANSISTOR_CURRENTS = (2, 4, 8)
NOMINAL = 4
RANGES = ("fast", "slow")
LIMIT_PCT = 5
TRACKING_PCT = 10
KHZ_TICKS = (100, 150, 200, 300, 500, 700, 1000, 1500, 2000)
OUTPUTS = {"tavsqrtfilter": ("tuning", ROOT / "doc" / "records" / "tuning.csv", ROOT / "doc" / "tuning.png"),
           "tavsqrtbiquad": ("tuning_biquad", ROOT / "doc" / "records" / "tuning_biquad.csv",
                             ROOT / "doc" / "tuning_biquad.png")}
WORK = ROOT / "build" / "records"


def cutoffs_khz(path, count):
    freq, responses = read_complex(path, count)
    return [cutoff(freq, response) / 1e3 for response in responses]


def measure(data):
    """Cutoff in kHz in each range: from one file with both ranges' columns (the model's deck), or from
    {range: file} with one column each (the section's transistors, one range a deck)."""
    if isinstance(data, dict):
        if set(data) != set(RANGES):
            raise RunError(f"ranges {', '.join(sorted(data))}, not {', '.join(RANGES)}")
        return {name: cutoffs_khz(data[name], 1)[0] for name in RANGES}
    return dict(zip(RANGES, cutoffs_khz(data, 2)))


def law_error(cutoffs, name):
    """Each point's cutoff against sqrt(I0) through the nominal point, in percent."""
    return {c: 100 * (cutoffs[c][name] / (cutoffs[NOMINAL][name] * math.sqrt(c / NOMINAL)) - 1) for c in cutoffs}


def tracking_span(cutoffs, name):
    """The I0 points around the nominal whose cutoff stays within TRACKING_PCT of the sqrt(I0) law."""
    points = sorted(cutoffs)
    error = law_error(cutoffs, name)
    inside = [abs(error[c]) <= TRACKING_PCT for c in points]
    low = high = points.index(NOMINAL)
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < len(points) - 1 and inside[high + 1]:
        high += 1
    return points[low], points[high]


def cell(value):
    return "" if value is None else f"{value:.2f}"


def draw(model, transistors, law, run, out):
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    for number, name in enumerate(RANGES):
        color = f"C{number}"
        axes.loglog(CURRENTS, [model[c][name] for c in CURRENTS], "o-", color=color, markersize=4,
                    label=f"model, {name} range")
        axes.loglog(CURRENTS, [law[c][name] for c in CURRENTS], ":", color=color, linewidth=1.2,
                    label=f"sqrt(I0) law through the model at {NOMINAL} uA, {name}")
        points = sorted(transistors)
        axes.loglog(points, [transistors[c][name] for c in points], "s", color=color, markersize=8,
                    markerfacecolor="none", markeredgewidth=1.5, label=f"transistors, {name} range")
    axes.set_xlabel("I0 = input DC (uA)")
    axes.set_ylabel("cutoff, -3 dB from the 1 kHz gain (kHz)")
    axes.set_xticks(CURRENTS, [f"{c:g}" for c in CURRENTS])
    axes.set_yticks(KHZ_TICKS, [f"{k:g}" for k in KHZ_TICKS])
    axes.minorticks_off()
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title(f"{run.design.name} cutoff against I0, {run.corner}, {run.gm_core} (make record-tuning)",
                   fontsize=11)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def record(run, argv):
    start = time.monotonic()
    folder, csv, png = OUTPUTS[run.design.name]
    # the section's transistors run on its own ac bench, one range a deck
    section_ac = run.section_ac if run.design is SECTION else None
    outputs = simulate(run, WORK / folder, "record_tuning.sp", {"transistors": TRANSISTOR_CURRENTS, "model": CURRENTS},
                       ".txt", lambda current, data: {"current": f"{current:g}u", "data": data}, section_ac)
    model = {c: measure(data) for c, data in outputs["model"].items()}
    transistors = {c: measure(data) for c, data in outputs["transistors"].items()}
    law = {c: {name: model[NOMINAL][name] * math.sqrt(c / NOMINAL) for name in RANGES} for c in CURRENTS}

    for current in TRANSISTOR_CURRENTS:
        for name in RANGES:
            error = 100 * (model[current][name] / transistors[current][name] - 1)
            note = f", more than {LIMIT_PCT} %" if abs(error) > LIMIT_PCT else ""
            print(f"cutoff at I0 = {current:g} uA, {name} range: model {model[current][name]:.1f} kHz, "
                  f"transistors {transistors[current][name]:.1f} kHz, model {error:+.2f} %{note}")

    spans = []
    for name in RANGES:
        low, high = tracking_span(model, name)
        measured = law_error(transistors, name)
        others = " and ".join(f"{measured[c]:+.1f} % at {c:g} uA" for c in TRANSISTOR_CURRENTS if c != NOMINAL)
        spans.append(f"{name} range within {TRACKING_PCT} % from {low:g} to {high:g} uA (transistors {others})")
        print(f"sqrt(I0) law, {spans[-1]}")

    header = ["i0_ua", "model_fast_khz", "model_slow_khz", "transistor_fast_khz", "transistor_slow_khz",
              "sqrt_law_fast_khz", "sqrt_law_slow_khz"]
    print("  ".join(header))
    rows = []
    for current in CURRENTS:
        measured = transistors.get(current, {})
        values = [f"{current:g}", cell(model[current]["fast"]), cell(model[current]["slow"]),
                  cell(measured.get("fast")), cell(measured.get("slow")),
                  cell(law[current]["fast"]), cell(law[current]["slow"])]
        rows.append(",".join(values))
        print("  ".join(value.rjust(len(title)) for value, title in zip(values, header)))

    csv.parent.mkdir(parents=True, exist_ok=True)
    lines = [comment_line("record-tuning", "model/record_tuning.py", argv, run),
             "# input DC equal to I0, I0 from the fixture's PMOS mirror at each reference current; "
             "cutoff at -3 dB from the 1 kHz gain, ac dec 40 1k 100meg",
             "# model, sqrt(I0) law through the 4 uA point: " + "; ".join(spans)]
    if run.design is SECTION:
        lines.append("# transistor section on benches/bq_ac.inc, one range a deck as bq_ac_fast.sp and bq_ac_slow.sp, "
                     "its input scaled to each I0")
    lines += [",".join(header), *rows]
    csv.write_text("\n".join(lines) + "\n")
    draw(model, transistors, law, run, png)
    print(f"wrote {csv.relative_to(ROOT)} and {png.relative_to(ROOT)} in {time.monotonic() - start:.0f} s")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    for run in model_runs(argv, __doc__):
        record(run, argv)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, ValueError, OSError) as error:
        print(f"record_tuning: {error}", file=sys.stderr)
        sys.exit(1)
