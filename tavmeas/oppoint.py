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


_NUMBERED = re.compile(r"^x\d+$")


def _subcircuits(text):
    """{name: (ports, [instance lines])} of every .subckt in a SPICE text, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            cells[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0].lower().startswith("x"):
            cells[current][1].append([w.lower() for w in words])
    return cells


def _device_key(words, rename):
    """(model, w, l, drain and source as a pair, gate, body) of a kit MOS instance line."""
    nets = [rename(net) for net in words[1:5]]
    size = {}
    for word in words[6:]:
        if "=" in word:
            name, value = word.split("=", 1)
            size[name] = value
    try:
        w, l = round(float(size["w"]), 3), round(float(size["l"]), 3)
    except (KeyError, ValueError):
        raise ValueError(f"{words[0]} has no plain w and l") from None
    return words[5], w, l, tuple(sorted((nets[0], nets[2]))), nets[1], nets[3]


def _flatten(cells, cell, prefix="", ports=None):
    """[(path, key)] of every kit MOS inside cell; inner nets named PATH_NET as Magic names them."""
    formal, body = cells[cell]
    binding = dict(zip(formal, ports or formal))

    def rename(net):
        return binding.get(net, f"{prefix}{net}")

    devices = []
    for words in body:
        name, model = words[0], next((w for w in reversed(words[1:]) if "=" not in w), "")
        if model.startswith("sky130_fd_pr__") and "fet" in model:
            devices.append((prefix.replace("_", ".") + name, _device_key(words, rename)))
        elif model in cells:
            nets = [rename(net) for net in words[1:1 + len(cells[model][0])]]
            devices += _flatten(cells, model, f"{prefix}{name}_", nets)
    return devices


def extracted_names(extracted_text, schematic_text, cell):
    """{numbered device: schematic path} for an extracted cell, matched on model, size and nets.

    Magic names the extracted devices x0, x1, ... and keeps the schematic's inner nets as
    INSTANCE_NET; each extracted device is given the path of a schematic device with the same model,
    W, L and nets (parallel units are alike, so any of them serves). An unmatched device raises.
    """
    extracted = _subcircuits(extracted_text)
    if cell not in extracted:
        return {}
    numbered = [words for words in extracted[cell][1] if _NUMBERED.match(words[0])]
    if not numbered:
        return {}
    schematic = {}
    for path, key in _flatten(_subcircuits(schematic_text), cell):
        schematic.setdefault(key, path)
    names = {}
    for words in numbered:
        if not any(w.startswith("sky130_fd_pr__") and "fet" in w for w in words):
            continue
        key = _device_key(words, lambda net: net)
        if key not in schematic:
            raise ValueError(f"extracted {cell}.{words[0]} matches no schematic device: {key}")
        names[words[0]] = schematic[key]
    return names
