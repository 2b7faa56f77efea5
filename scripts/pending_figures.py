"""Renew the figures of a configuration's spec rows in signoff/pending from its last run.

    python3 scripts/pending_figures.py build/signoff/budgets/report.json signoff/pending

Each row NAME:spec:ROW keeps its reason and gets, after '; signoff prints: ', the item's text from the
run's report.json, as signoff printed it. A row whose item passed is removed, as nothing fails under it.
A row whose item is not in the report stops the script.
"""

import argparse
import json
import pathlib
import sys

MARK = "; signoff prints: "


def renew(lines, name, items):
    """(new lines, notes) for the pending rows of configuration name, from the spec items of its run."""
    out, notes = [], []
    prefix = f"{name}:spec:"
    for line in lines:
        key, _, reason = line.partition(" ")
        if not key.startswith(prefix):
            out.append(line)
            continue
        row = key[len(prefix):]
        if row not in items:
            raise ValueError(f"{key}: the run has no spec item {row}")
        status, text = items[row]
        if status == "pass":
            notes.append(f"{key} removed: the row passed ({text})")
            continue
        reason = reason.split(MARK)[0].rstrip()
        out.append(f"{key} {reason}{MARK}{text}")
    return out, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("report")
    parser.add_argument("pending")
    args = parser.parse_args(argv)
    try:
        report = json.loads(pathlib.Path(args.report).read_text())
        items = {item["name"]: (item["status"], item["text"]) for item in report["checks"]["spec"]["items"]}
        path = pathlib.Path(args.pending)
        lines, notes = renew(path.read_text().splitlines(), report["name"], items)
    except (OSError, KeyError, ValueError, json.JSONDecodeError) as error:
        print(f"pending_figures: {error}", file=sys.stderr)
        return 1
    path.write_text("\n".join(lines) + "\n")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
