"""Output noise of tavsqrtfilter by block, from a noise plot that lists every device.

    python3 scripts/noise_shares.py RAW [--instance xdut] [--ohms 1000] [--devices 8]
"""

import argparse
import fnmatch
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tavmeas.raw import RawFileError, read  # noqa: E402

# instance paths below the filter's top, first match wins
GROUPS = (
    ("MF", ("xint.xmf", "xint.xswo")),
    ("lead resistor", ("xint.xrz",)),
    ("input mirror", ("xint.xpin", "xint.xpin2", "xint.xswin", "xint.xnin*")),
    ("z2 mirror", ("xint.xpz", "xint.xpz2", "xint.xswz", "xint.xno*")),
    ("Iout copies", ("xint.xmfa", "xint.xmc1", "xint.xmc2", "xint.xpx", "xint.xpx1", "xint.xpx2",
                     "xint.xswx")),
    ("zn mirror", ("xint.xnz*",)),
    ("range bank and replica", ("xint.xr3", "xint.xsr", "xint.xsh", "xint.xrep", "xint.xpx4", "xint.xir*")),
    ("offset", ("xoff.*",)),
    ("GM1", ("xgm1.*", "xld1.*")),
    ("GM2", ("xgm2.*", "xld2.*")),
    ("divider 1", ("xsd1.*",)),
    ("divider 2", ("xsd2.*",)),
    ("bias", ("xbias.*",)),
)
OTHER = "filter, other"
BENCH = "bench sources and load"

# the device list must account for the total to this fraction of its power
COVERAGE = 0.05


class NoisePlotError(Exception):
    """A plot that is not a noise plot with every device listed."""


def _plain(name):
    if name[:2] in ("v(", "i(") and name.endswith(")"):
        return name[2:-1]
    return name


def device_noise(vectors, frequency=None):
    """(total, input_total, {instance path: value}) of one noise plot.

    The plot is either ngspice's integrated noise (onoise_total and one onoise_total... vector for
    each device and each of its noise sources) or a spectrum (onoise_spectrum and onoise...), of
    which the point nearest `frequency` is taken, or the only point. input_total is the
    input-referred density of a spectrum, None for an integrated plot.
    """
    values = {_plain(name): vector for name, vector in vectors.items()}
    if "onoise_total" in values:
        total_name, prefix, point = "onoise_total", "onoise_total", 0
    elif "onoise_spectrum" in values:
        total_name, prefix = "onoise_spectrum", "onoise"
        scale = values.get("frequency")
        if frequency is not None and scale is not None:
            point = min(range(len(scale)), key=lambda index: abs(float(scale[index].real) - frequency))
        elif len(values[total_name]) == 1:
            point = 0
        else:
            raise NoisePlotError("the spectrum has more than one point: give the frequency")
    else:
        raise NoisePlotError("the plot holds neither onoise_total nor onoise_spectrum")

    entries = {}
    for name, vector in values.items():
        if name == total_name or not name.startswith(prefix) or name[len(prefix):len(prefix) + 1] not in "._":
            continue
        entries[name[len(prefix) + 1:]] = float(vector[point].real)

    # a device's noise sources (.id, .1overf, _thermal) sit under the device's own entry
    devices = {}
    for name, value in entries.items():
        parents = (name.rpartition(".")[0], name.rpartition("_")[0])
        if any(parent in entries for parent in parents):
            continue
        kind, dot, rest = name.partition(".")
        path = rest.rpartition(".")[0] if dot else kind
        if not path:
            raise NoisePlotError(f"cannot tell the instance of noise source {name}")
        devices[path] = math.hypot(devices.get(path, 0.0), value)
    if not devices:
        raise NoisePlotError("the plot lists no device: run the noise analysis with a points-per-summary of 1")

    total = float(values[total_name][point].real)
    power = sum(value ** 2 for value in devices.values())
    if not total > 0 or abs(power / total ** 2 - 1) > COVERAGE:
        raise NoisePlotError(f"the devices give {math.sqrt(power):.4g} against a total of {total:.4g}")
    input_total = None
    if prefix == "onoise" and "inoise_spectrum" in values:
        input_total = float(values["inoise_spectrum"][point].real)
    return total, input_total, devices


def group_of(path, instance):
    head = instance + "."
    if not path.startswith(head):
        return BENCH
    inner = path[len(head):]
    for group, patterns in GROUPS:
        if any(fnmatch.fnmatchcase(inner, pattern) for pattern in patterns):
            return group
    return OTHER


def shares(devices, instance):
    """[(group, power)] largest first; every group listed, empty ones last."""
    power = {group: 0.0 for group, _ in GROUPS}
    for path, value in devices.items():
        group = group_of(path, instance)
        power[group] = power.get(group, 0.0) + value ** 2
    return sorted(power.items(), key=lambda item: -item[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("raw", type=pathlib.Path)
    parser.add_argument("--instance", default="xdut", help="the filter's instance in the bench")
    parser.add_argument("--ohms", type=float, default=1e3, help="the sense resistor that onoise is across")
    parser.add_argument("--frequency", type=float, help="point of a spectrum with more than one")
    parser.add_argument("--devices", type=int, default=8, help="how many single devices to list")
    args = parser.parse_args(argv)
    try:
        _, vectors = read(args.raw)
        total, input_total, devices = device_noise(vectors, args.frequency)
    except RawFileError as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1
    except NoisePlotError as error:
        print(f"noise_shares: {args.raw}: {error}", file=sys.stderr)
        return 1

    integrated = input_total is None
    if integrated:
        unit, scale = "nA rms", 1e9 / args.ohms
        header = f"{'block':<24} {'share %':>8} {'output ' + unit:>16}"
    else:
        unit, scale = "pA/rtHz", 1e12 / args.ohms
        header = f"{'block':<24} {'share %':>8} {'output ' + unit:>16} {'input ' + unit:>15}"
    total_power = sum(value ** 2 for value in devices.values())

    def row(name, power):
        fraction = power / total_power
        line = f"{name:<24} {100 * fraction:8.1f} {scale * math.sqrt(power):16.3f}"
        if not integrated:
            line += f" {1e12 * input_total * math.sqrt(fraction):15.3f}"
        return line

    print(header)
    for group, power in shares(devices, args.instance):
        print(row(group, power))
    print(row("total", total_power))
    print()
    print(f"{'device':<24} {'share %':>8}")
    largest = sorted(devices.items(), key=lambda item: -item[1])[:args.devices]
    for path, value in largest:
        print(f"{path:<24} {100 * value ** 2 / total_power:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
