"""Post script of the headroom bench: headroom_mv, and the device that sets it.

    python3 benches/headroom_post.py SHOW LISTING INSTANCE [INSTANCE ...]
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
    "*.xsw*", "*.xsp*", "*.xpk*", "*.xinv*", "*.xir*", "*.xint.xsr", "*.xint.xsh",
    "*.xq.xm3", "*.xq.xm4",
    "*.xn0b*", "*.xn1b*", "*.xib2b", "*.xib3b", "*.xninb", "*.xnin2b",
    "*.xnzb", "*.xnz2b", "*.xnob", "*.xno2b", "*.xint.xnsb", "*.xoff.xsnb*", "*.xoff.xspb",
    # the first-order top ties the exported MF copies it does not use to vss, so they carry no current
    "*.xint.xmc2", "*.xint.xmpl",
    # wake-up flag: a comparator, its inverters and the switches and floors it opens once awake
    "*.xint.xflag.xps", "*.xint.xflag.xnw*", "*.xint.xflag.xiw*", "*.xint.xflag.xiz*", "*.xint.xflag.xip*",
    "*.xint.xflag.xpbr", "*.xint.xflag.xnbr", "*.xint.xflag.xnbz", "*.xint.xhz1", "*.xint.xnx[stb]",
    "*.xint.xz[sf][12]",
]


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
    parser.add_argument("show")
    parser.add_argument("listing")
    parser.add_argument("instances", nargs="+")
    args = parser.parse_args(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        folder = pathlib.Path(folder)
        texts = {}
        for name in (args.show, args.listing):
            try:
                texts[name] = (folder / name).read_text()
            except OSError as error:
                raise ValueError(f"{name} cannot be read: {error}") from None
        points = read_show(texts[args.show])
        devices = read_mos(texts[args.listing])
        rename = schematic_paths(folder)
        points = {rename(device): values for device, values in points.items()}
        devices = [rename(device) for device in devices]
        judged = {}
        for top in args.instances:
            judged[top] = [device for device in devices if instance(device).split(".")[0] == top.lower()]
            if not judged[top]:
                raise ValueError(f"the netlist has no MOS device in {top}")
        counts = {top: len(group) for top, group in judged.items()}
        if len(set(counts.values())) > 1:
            raise ValueError(f"the instances hold different numbers of MOS devices, {counts}: a cut listing?")
        margin, path = least_headroom(points, [device for group in judged.values() for device in group],
                                      NOT_SATURATED)
    except ValueError as error:
        print(f"headroom_post: {error}", file=sys.stderr)
        return 1
    print(f"least headroom in {path}")
    print(f"headroom_mv = {margin * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
