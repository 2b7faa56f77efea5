"""Interpolate the gm/ID tables written by sizing/gmid.py.

    from lookup import lookup
    row = lookup("nfet_01v8_lvt", 6, "tt", gm_id=10, i_d=4e-6)
    row["w_um"]            # width for 4 uA at gm/ID = 10 (W scales linearly; table at W = 5 um)

or: python3 sizing/lookup.py nfet_01v8_lvt 6 tt --gm_id 10 --i_d 4e-6
"""
import argparse
import os

import numpy as np

TABLES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "tables")


def load(device, length, corner, tables=TABLES):
    device = device.replace("sky130_fd_pr__", "")
    path = os.path.join(tables, f"{device}_L{length:g}_{corner}.csv")
    with open(path) as f:
        lines = [l for l in f if not l.startswith("#")]
    names, data = lines[0].strip().split(","), np.loadtxt(lines[1:], delimiter=",", ndmin=2)
    return dict(zip(names, data.T))


def interp(table, key, value):
    """Row of table (dict of columns against vgs) where column key equals value; None if out of range."""
    x = table[key]
    if key == "gm_id":  # gm/ID falls with vgs above its weak-inversion peak; use that branch
        keep = slice(int(np.argmax(x)), None)
        x, cols = x[keep][::-1], {k: v[keep][::-1] for k, v in table.items()}
    else:  # vgs and id_per_w rise with vgs; id_per_w is interpolated in log
        cols = table
        x, value = (np.log(x), np.log(value)) if key == "id_per_w" else (x, value)
    if not x[0] <= value <= x[-1]:
        return None
    row = {k: float(np.interp(value, x, v)) for k, v in cols.items() if k not in ("vgs", "id_per_w")}
    row["vgs"] = float(np.interp(value, x, cols["vgs"]))
    row["id_per_w"] = float(np.exp(np.interp(value, x, np.log(cols["id_per_w"]))))
    return row


def lookup(device, length, corner, gm_id=None, id_per_w=None, vgs=None, i_d=None, tables=TABLES):
    """Interpolated table row (vgs, id_per_w A/um, gm_id, vdsat, vth, gds_id) at exactly one of
    gm_id, id_per_w or vgs; with i_d (A) also w_um = i_d / id_per_w. Raises ValueError out of range."""
    given = {k: v for k, v in (("gm_id", gm_id), ("id_per_w", id_per_w), ("vgs", vgs)) if v is not None}
    if len(given) != 1:
        raise ValueError("give exactly one of gm_id, id_per_w, vgs")
    (key, value), = given.items()
    row = interp(load(device, length, corner, tables), key, value)
    if row is None:
        raise ValueError(f"{key}={value} outside the table of {device} L={length:g} {corner}")
    if i_d is not None:
        row["w_um"] = i_d / row["id_per_w"]
    return row


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description="Interpolate a gm/ID table from sizing/gmid.py.")
    ap.add_argument("device"), ap.add_argument("length", type=float), ap.add_argument("corner")
    for k in ("gm_id", "id_per_w", "vgs", "i_d"):
        ap.add_argument("--" + k, type=float)
    ap.add_argument("--tables", default=TABLES)
    a = ap.parse_args()
    try:
        r = lookup(a.device, a.length, a.corner, a.gm_id, a.id_per_w, a.vgs, a.i_d, a.tables)
    except (ValueError, OSError) as e:
        raise SystemExit(f"lookup: {e}")
    print("  ".join(f"{k}={v:.4g}" for k, v in r.items()))
