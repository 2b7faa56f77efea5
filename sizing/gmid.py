#!/usr/bin/env python3
"""gm/ID tables for the tavsqrtfilter devices (SKY130, ngspice): one CSV per device, L and corner,
plus summary.csv (Vgs, gm/ID, ID/W at 1, 4 and 12 uA for W/L = 1 and an extrapolated threshold)."""
import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lookup import interp  # noqa: E402

LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
DEVICES = {"nfet_01v8_lvt": (1, 2, 4, 6), "nfet_01v8": (0.5, 1, 2, 4), "pfet_01v8": (0.5, 1, 2, 4)}
CORNERS = {"tt": ("tt", 25), "ss_cold": ("ss", -20), "ff_hot": ("ff", 85)}  # signoff/tavsqrtfilter.limits.toml
W, VDS, VGS = 5.0, 0.6, (0.2, 1.5, 0.01)  # um, |V|, |V|
TARGETS = (1e-6, 4e-6, 12e-6)  # A, at W/L = 1
PARAMS = ("id", "gm", "gds", "vdsat", "vth")


def deck(device, corner):
    """One deck per device and corner: the four lengths side by side on one swept gate source."""
    s = -1 if device.startswith("p") else 1  # the PMOS runs mirrored: source and body at 0 V
    lines = [f"* gmid.py {device} {corner}", f".lib {LIB} {CORNERS[corner][0]}",
             f".option temp={CORNERS[corner][1]}", "vg g 0 0"]
    vecs = []
    for k, length in enumerate(DEVICES[device]):
        lines += [f"vd{k} d{k} 0 {s * VDS}", f"x{k} d{k} g 0 0 sky130_fd_pr__{device} w={W} l={length}"]
        vecs += [f"@m.x{k}.msky130_fd_pr__{device}[{p}]" for p in PARAMS]
    return "\n".join(lines + [
        ".control", "set num_threads=1", "save " + " ".join(vecs),
        f"dc vg {s * VGS[0]} {s * VGS[1]} {s * VGS[2]}",
        "set wr_singlescale", "set wr_vecnames", "wrdata out.dat " + " ".join(vecs), ".endc", ".end", ""])


def run(device, corner, tmp):
    """Run one deck; return {L: columns} or raise RuntimeError with the ngspice log."""
    folder = os.path.join(tmp, f"{device}_{corner}")
    os.mkdir(folder)
    with open(os.path.join(folder, "deck.sp"), "w") as f:
        f.write(deck(device, corner))
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = p.stdout + p.stderr
    out = os.path.join(folder, "out.dat")
    bad = [l for l in log.splitlines() if "error" in l.lower()]
    if p.returncode or bad or not os.path.exists(out):
        raise RuntimeError(f"ngspice failed on {device} {corner} (rc {p.returncode}):\n{log[-3000:]}")
    try:
        data = np.loadtxt(out, skiprows=1, ndmin=2)
    except ValueError as e:
        raise RuntimeError(f"{device} {corner}: unparsable output {out}: {e}\n{log[-3000:]}")
    n = round((VGS[1] - VGS[0]) / VGS[2]) + 1
    if data.shape != (n, 1 + len(PARAMS) * len(DEVICES[device])) or not np.isfinite(data).all():
        raise RuntimeError(f"{device} {corner}: {data.shape} values, expected {n} finite rows\n{log[-3000:]}")
    tables = {}
    for k, length in enumerate(DEVICES[device]):
        v = dict(zip(PARAMS, np.abs(data[:, 1 + len(PARAMS) * k:1 + len(PARAMS) * (k + 1)].T)))
        if (v["id"] <= 0).any():
            raise RuntimeError(f"{device} L={length} {corner}: non-positive drain current")
        tables[length] = {"vgs": np.abs(data[:, 0]), "id_per_w": v["id"] / W, "gm_id": v["gm"] / v["id"],
                          "vdsat": v["vdsat"], "vth": v["vth"], "gds_id": v["gds"] / v["id"]}
    return tables


def vth_sqrt(t, length):
    """Tangent to sqrt(ID) against Vgs at its steepest point between 1 and 12 uA (W/L = 1), at ID = 0."""
    i = t["id_per_w"] * length
    sq, slope = np.sqrt(i), np.gradient(np.sqrt(i), t["vgs"])
    win = np.flatnonzero((i >= TARGETS[0]) & (i <= TARGETS[-1]))
    if win.size == 0:
        return float("nan")
    m = win[np.argmax(slope[win])]
    return float(t["vgs"][m] - sq[m] / slope[m])


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "tables"),
                    help="folder for the CSV tables (default sizing/tables, next to this script)")
    ap.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice processes at once (default 2)")
    ap.add_argument("--keep", action="store_true", help="keep the ngspice decks and outputs (prints the folder)")
    args = ap.parse_args()
    t0 = time.time()
    folder = tempfile.mkdtemp(prefix="gmid_")
    jobs = [(d, c) for d in DEVICES for c in CORNERS]
    try:
        with ThreadPoolExecutor(args.jobs) as pool:
            results = dict(zip(jobs, pool.map(lambda j: run(*j, folder), jobs)))
    except RuntimeError as e:
        sys.exit(f"gmid.py: {e}\n(decks kept in {folder}; no table written)")
    if args.keep:
        print(f"decks kept in {folder}")
    else:
        shutil.rmtree(folder)

    os.makedirs(args.out, exist_ok=True)
    cols = ("vgs", "id_per_w", "gm_id", "vdsat", "vth", "gds_id")
    summary = []
    for (device, corner), tables in results.items():
        for length, t in tables.items():
            name = os.path.join(args.out, f"{device}_L{length:g}_{corner}.csv")
            note = (f"# generated by sizing/gmid.py (ngspice, {os.path.relpath(LIB, os.environ.get('PDK_ROOT', '/opt/pdk'))})\n"
                    f"# device sky130_fd_pr__{device}  L {length:g} um  W {W:g} um  corner {corner} "
                    f"({CORNERS[corner][0]})  temp {CORNERS[corner][1]} C  |Vds| {VDS} V  body tied to source\n"
                    "# magnitudes for the PMOS; id = BSIM channel current @m[id] (excludes junction/gmin leakage)\n"
                    "# vdsat and vth: BSIM operating-point values @m.xN.msky130_fd_pr__<device>[vdsat], [vth]\n"
                    "# units: vgs V, id_per_w A/um, gm_id 1/V, vdsat V, vth V, gds_id 1/V\n")
            np.savetxt(name, np.column_stack([t[c] for c in cols]), fmt="%.6g", delimiter=",",
                       header=",".join(cols), comments=note)
            row = [device, f"{length:g}", corner]
            for target in TARGETS:
                r = interp(t, "id_per_w", target / length)  # W/L = 1: W = L um
                row += ["", "", f"{target / length:.4g}"] if r is None else \
                       [f"{r['vgs']:.4f}", f"{r['gm_id']:.3f}", f"{r['id_per_w']:.4g}"]
            summary.append(row + [f"{vth_sqrt(t, length):.4f}"])

    names = ["device", "L_um", "corner"] + [f"{q}_{n}u" for n in (1, 4, 12) for q in ("vgs", "gm_id", "id_per_w")] \
        + ["vth_sqrt_V"]
    with open(os.path.join(args.out, "summary.csv"), "w") as f:
        f.write(f"# generated by sizing/gmid.py: W/L = 1 (W = L um), so ID = id_per_w (A/um) * L (um);\n"
                f"# vgs_Nu, gm_id_Nu, id_per_w_Nu at ID = N uA, i.e. id_per_w = N uA / L; blank if outside 0.2..1.5 V\n"
                f"# vth_sqrt_V: tangent to sqrt(ID)-Vgs at its steepest point for ID 1..12 uA (W/L = 1), at ID = 0\n"
                f"# |Vds| {VDS} V, body tied to source, magnitudes for the PMOS; corners "
                + "; ".join(f"{c} ({p}, {t} C)" for c, (p, t) in CORNERS.items()) + "\n")
        f.write(",".join(names) + "\n" + "".join(",".join(r) + "\n" for r in summary))
    widths = [13, 4, 7] + [7, 6, 9] * 3 + [9]
    for r in [names] + summary:
        print(" ".join(str(x).rjust(w) for x, w in zip(r, widths)))
    print(f"{len(summary)} tables and summary.csv in {args.out}; {time.time() - t0:.1f} s")


if __name__ == "__main__":
    main()
