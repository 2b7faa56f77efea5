"""Post script of the headroom bench: headroom_mv, and the device that sets it.

    python3 benches/headroom_post.py SHOW[,SHOW ...] LISTING INSTANCE [INSTANCE ...]

SHOW is an operating-point listing of the netlist in LISTING; several, comma-separated, are operating
points of the same netlist (one instance taken to several input currents), and the least over all
of them is printed.
"""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tavmeas.oppoint import extracted_names, instance, least_headroom, read_mos, read_show  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
# drawn cells whose extraction numbers the devices; their schematic names are matched back
DRAWN = ["gm_core"]

# Switches, inverters, the triode/saturation pair of each quad and the bottom devices of the
# self-cascodes run out of saturation by design.
NOT_SATURATED = [
    "*.xsw*", "*.xsp*", "*.xpk*", "*.xinv*", "*.xir*",
    "*.xq.xm3", "*.xq.xm4",
    # each isolator's Miller resistor, a triode NMOS that carries no DC
    "*.xi3.xrz", "*.xi4.xrz",
    "*.xn0b*", "*.xn1b*", "*.xn2b*", "*.xn3b*", "*.xib2b", "*.xib3b", "*.xninb", "*.xnin2b",
    "*.xnzb", "*.xnz2b", "*.xnob", "*.xno2b", "*.xoff.xsnb*", "*.xoff.xspb",
    # the bias cell's wake window: its precharge is off, and its sink has run tw down to vss
    "*.xbias.xtw*",
    # the first-order top ties the exported MF copies it does not use to vss, so they carry no current
    "*.xint.xmc2", "*.xint.xmpl",
    # The section ties A's output to vss, so A's MF sits at zero drain voltage (its output switch is a
    # switch already). A's c2 copy and B's plate copy are tied to vss, and A's c1 copy is left on an
    # open switch once B is awake: none of them carries current.
    "*.xa.xmf", "*.xa.xmc1", "*.xa.xmc2", "*.xb.xmpl",
]

# In every integrator (xint in the first-order top, xa and xb in the section): the range switch, the
# hold switch of the open bank, the standing x current's triode bottom, and the wake-up flag, that is
# a comparator, its inverters and the switches and floors it opens once awake.
INTEGRATORS = ["xint", "xa", "xb"]
IN_INTEGRATOR = [
    "xsr", "xsh", "xnsb",
    "xflag.xps", "xflag.xnw*", "xflag.xiw*", "xflag.xiz*", "xflag.xip*",
    "xflag.xpbr", "xflag.xnbr", "xflag.xnbz", "xhz1", "xnx[stb]", "xz[sf][12]",
    # the switches that the ended wake window closes: the flag's set and pb taken as up
    "xflag.xset", "xflag.xpbs",
]
NOT_SATURATED += [f"*.{integrator}.{device}" for integrator in INTEGRATORS for device in IN_INTEGRATOR]


def schematic_paths(folder):
    """A device-name map that gives each extracted device of a drawn cell its schematic path."""
    try:
        netlist = (folder / "cells.spice").read_text()
    except OSError as error:
        raise ValueError(f"cells.spice cannot be read: {error}") from None
    schematic = "\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice")))
    names = {}
    for cell in DRAWN:
        found = extracted_names(netlist, schematic, cell)
        if set(found) & set(names):
            raise ValueError(f"{cell}'s extracted device names are used by another drawn cell too")
        names.update(found)

    def rename(device):
        parts = device.split(".")
        if len(parts) > 3 and parts[-2] in names:
            parts[-2:-1] = names[parts[-2]].split(".")
        return ".".join(parts)

    return rename


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("show", help="operating-point listing(s), comma-separated")
    parser.add_argument("listing")
    parser.add_argument("instances", nargs="+")
    args = parser.parse_args(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        folder = pathlib.Path(folder)
        shows = [name for name in args.show.split(",") if name]
        if not shows:
            raise ValueError("no operating-point listing is named")
        texts = {}
        for name in shows + [args.listing]:
            try:
                texts[name] = (folder / name).read_text()
            except OSError as error:
                raise ValueError(f"{name} cannot be read: {error}") from None
        devices = read_mos(texts[args.listing])
        rename = schematic_paths(folder)
        devices = [rename(device) for device in devices]
        judged = {}
        for top in args.instances:
            judged[top] = [device for device in devices if instance(device).split(".")[0] == top.lower()]
            if not judged[top]:
                raise ValueError(f"the netlist has no MOS device in {top}")
        counts = {top: len(group) for top, group in judged.items()}
        if len(set(counts.values())) > 1:
            raise ValueError(f"the instances hold different numbers of MOS devices, {counts}: a cut listing?")
        worst = None
        for name in shows:
            try:
                points = read_show(texts[name])
            except ValueError as error:
                raise ValueError(f"{name}: {error}") from None
            points = {rename(device): values for device, values in points.items()}
            margin, path = least_headroom(points, [device for group in judged.values() for device in group],
                                          NOT_SATURATED)
            if len(shows) > 1:
                print(f"{name}: least headroom {margin * 1e3:.2f} mV in {path}")
            if worst is None or margin < worst[0]:
                worst = (margin, path, name)
        margin, path, name = worst
    except ValueError as error:
        print(f"headroom_post: {error}", file=sys.stderr)
        return 1
    print(f"least headroom in {path}" + (f" ({name})" if len(shows) > 1 else ""))
    print(f"headroom_mv = {margin * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
