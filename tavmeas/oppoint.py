"""Device operating points from ngspice `show` and `listing e` output, and the least saturation headroom."""

import fnmatch
import math
import re

_DEVICE = re.compile(r"^(\S+):$")
_MODEL = re.compile(r"^\s+model\s+=\s+\S+$")
_VALUE = re.compile(r"^\s+(\w+)\s+(\S+)$")
_ELEMENT = re.compile(r"^\s*\d+\s+:\s+(\S+)\s")


def read_show(text):
    """{device: {parameter: value}} from an altshow listing; a line that does not parse raises."""
    devices, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        device = _DEVICE.match(line)
        value = _VALUE.match(line)
        if device:
            current = device.group(1).lower()
            if current in devices:
                raise ValueError(f"line {number}: {current} is listed twice")
            devices[current] = {}
        elif current is None:
            raise ValueError(f"line {number}: {line.strip()!r} comes before any device")
        elif _MODEL.match(line):
            continue
        elif value:
            try:
                devices[current][value.group(1).lower()] = float(value.group(2))
            except ValueError:
                raise ValueError(f"line {number}: {line.strip()!r} holds no number") from None
        else:
            raise ValueError(f"line {number}: {line.strip()!r} does not parse")
    if not devices:
        raise ValueError("the listing holds no device")
    return devices


def read_mos(text):
    """Names of the MOS devices in an expanded netlist listing (`listing e`)."""
    names = []
    for line in text.splitlines():
        element = _ELEMENT.match(line)
        if element and element.group(1).lower().startswith("m"):
            names.append(element.group(1).lower())
    if not names:
        raise ValueError("the netlist listing holds no MOS device")
    return names


def instance(device):
    """The instance path of a kit device: m.xd2.xbias.xn0t.msky130_fd_pr__nfet_01v8 -> xd2.xbias.xn0t."""
    parts = device.lower().split(".")
    if len(parts) < 3 or parts[0] != "m" or not parts[-1].startswith("m"):
        raise ValueError(f"{device} is not a MOS inside a kit subcircuit")
    return ".".join(parts[1:-1])


def least_headroom(points, devices, skip=()):
    """(Vds - Vdsat in volts, instance path) of the device with the least margin.

    points: read_show's result; devices: the MOS names to judge; skip: fnmatch patterns of
    instance paths that are not meant to be saturated. Magnitudes are compared, so PMOS and
    reversed devices count alike. A device absent from points, or without vds or vdsat, raises.
    """
    worst = None
    for device in devices:
        path = instance(device)
        if any(fnmatch.fnmatchcase(path, pattern) for pattern in skip):
            continue
        if device not in points:
            raise ValueError(f"{device} is missing from the operating-point listing")
        values = points[device]
        if "vds" not in values or "vdsat" not in values:
            raise ValueError(f"{device} has no vds or vdsat in the listing")
        margin = abs(values["vds"]) - abs(values["vdsat"])
        if not math.isfinite(margin):
            raise ValueError(f"{device} has a non-finite Vds or Vdsat")
        if worst is None or margin < worst[0]:
            worst = (margin, path)
    if worst is None:
        raise ValueError("every device was skipped")
    return worst
