"""Table of the locked rows from a signoff run's values.csv, with margin, status and source.

    python3 scripts/results_table.py build/signoff/tavsqrtfilter/spec/values.csv --run NAME [--format rst]
"""

import argparse
import csv
import fnmatch
import pathlib
import re
import statistics
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tavmeas.corners import margin, worst  # noqa: E402

SOURCES = {"schematic": "schematic", "configured": "schematic", "layout": "extracted layout"}


def read_values(path):
    """{row: [(where, value, netlist)]} from signoff's spec/values.csv."""
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not {"row", "where", "value", "netlist"} <= set(reader.fieldnames or []):
            raise ValueError(f"{path}: not signoff's values.csv (columns row, where, value, unit, netlist)")
        lines = list(reader)
    found = {}
    for number, line in enumerate(lines, 2):
        try:
            found.setdefault(line["row"], []).append((line["where"], float(line["value"]), line["netlist"]))
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: line {number} does not parse: {line}") from None
    return found


def read_pending(path, name):
    """The row names that signoff/pending lists for NAME:spec (with * patterns)."""
    path = pathlib.Path(path)
    keys = [line.split()[0] for line in path.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")] if path.exists() else []

    def pending(row):
        return any(fnmatch.fnmatchcase(f"{name}:spec{item}", key)
                   for key in keys for item in ("", f":{row}", f":{row}/schematic"))

    return pending


def limit_text(spec):
    low, high, unit = spec.get("min"), spec.get("max"), spec.get("unit", "")
    text = f"{low:g}..{high:g}" if low is not None and high is not None else \
        f"<= {high:g}" if high is not None else f">= {low:g}" if low is not None else "no limit"
    return f"{text} {unit}".strip()


def number(value):
    return f"{value:.4g}"


def figures(spec, entries, extracted=""):
    """(tt figure, worst figure, margin or None, source) of one row's entries."""
    low, high = spec.get("min"), spec.get("max")
    drawn = f"schematic, {extracted} extracted"
    if spec.get("figure", "").split(".")[0] == "model":
        source = f"model against the {drawn}" if extracted else "model"
    else:
        sources = {**SOURCES, "schematic": drawn, "configured": drawn} if extracted else SOURCES
        source = ", ".join(dict.fromkeys(sources.get(netlist, netlist) for _, _, netlist in entries))
    if spec.get("samples"):
        samples = [value for where, value, _ in entries if re.search(r"\bsample \d+", where)]
        if len(samples) >= 2:
            mean, spread, count = statistics.fmean(samples), 3 * statistics.stdev(samples), len(samples)
        else:  # signoff's own statistic "tt, 3sigma of 30 samples": mean - 3 sigma and mean + 3 sigma
            values = [value for _, value, _ in entries]
            mean, spread = (max(values) + min(values)) / 2, (max(values) - min(values)) / 2
            count = (re.search(r"(\d+) samples", entries[0][0]) or ["", "?"])[1]
        least = None if low is None and high is None else \
            min(margin(mean - spread, low, high), margin(mean + spread, low, high))
        return number(mean), f"{number(mean)} +- {number(spread)} ({count} samples)", least, source
    places = {}
    for where, value, _ in entries:
        places[where if where not in places else f"{where} ({len(places)})"] = value
    typical = [value for where, value in places.items() if where.replace(",", " ").split()[:1] == ["tt"]]
    if low is None and high is None:
        return ", ".join(map(number, typical)), "", None, source
    tt = number(worst(dict(enumerate(typical)), low, high)[1]) if typical else ""
    where, value = worst(places, low, high)
    return tt, f"{number(value)} ({where})", margin(value, low, high), source


HEADINGS = ["Row", "Limit", "tt", "Worst (where)", "Margin", "Status", "Source"]


def rows(specs, values, pending, extracted=""):
    for spec in specs:
        entries = values.get(spec["name"], [])
        tt, worst_text, least, source = figures(spec, entries, extracted) if entries else ("", "", None, "")
        within = least is None or least >= 0
        status = "met" if entries and within else "pending" if pending(spec["name"]) else \
            "missing" if not entries else "missed"
        name = spec["name"] + " (stretch)" * bool(spec.get("stretch"))
        room = "" if least is None else f"{number(least)} {spec.get('unit', '')}".strip()
        yield [name, limit_text(spec), tt, worst_text, room, status, source]


def table(specs, values, pending, extracted=""):
    lines = ["| " + " | ".join(HEADINGS) + " |", "|" + "---|" * len(HEADINGS)]
    for cells in rows(specs, values, pending, extracted):
        lines.append("| " + " | ".join(cell.replace("|", r"\|") for cell in cells) + " |")
    return "\n".join(lines)


def rst_table(specs, values, pending, extracted=""):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [HEADINGS, *rows(specs, values, pending, extracted)]:
        for k, cell in enumerate(cells):
            lines.append(f"   {'*' if k == 0 else ' '} - {cell}".rstrip() if cell else
                         f"   {'*' if k == 0 else ' '} -")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values", help="signoff's spec/values.csv")
    parser.add_argument("--run", help="the run's name, printed under the table")
    parser.add_argument("--limits", default="signoff/tavsqrtfilter.limits.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--name", default="tavsqrtfilter", help="the design's name in pending keys")
    parser.add_argument("--extracted", default="", help="drawn blocks the schematic runs simulated as extracted")
    parser.add_argument("--format", choices=["md", "rst"], default="md")
    args = parser.parse_args(argv)
    try:
        values = read_values(args.values)
        with open(args.limits, "rb") as stream:
            specs = tomllib.load(stream).get("spec", [])
        write = rst_table if args.format == "rst" else table
        text = write(specs, values, read_pending(args.pending, args.name), args.extracted)
    except (OSError, ValueError, tomllib.TOMLDecodeError, csv.Error) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 2
    print(text)
    if args.run:
        print(f"\nRun: {args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
