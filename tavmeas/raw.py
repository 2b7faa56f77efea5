"""Reader of ngspice raw files, binary or ASCII, real or complex; every fault raises RawFileError."""

import numpy as np


class RawFileError(Exception):
    """A raw file that is missing, empty, truncated or not in ngspice's layout."""


def read(path, plot=0):
    """(x, vectors) of plot number `plot` in the file.

    vectors maps each variable's name, lowercased, to a numpy array (complex for an ac plot,
    except the scale); x is the scale, the first variable (time or frequency), always real.
    """
    plots = read_plots(path)
    if not -len(plots) <= plot < len(plots):
        raise RawFileError(f"{path}: there is no plot {plot}; the file holds {len(plots)}")
    vectors = plots[plot]["vectors"]
    return next(iter(vectors.values())), vectors


def read_plots(path):
    """Every plot of the file: a list of {"plotname", "flags", "vectors"}."""
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot be read: {error}") from error
    if not data.strip():
        raise RawFileError(f"{path}: the file is empty")
    plots, pos = [], 0
    while pos < len(data) and data[pos:].strip():
        header, pos = _header(path, data, pos)
        if header["form"] == "binary":
            vectors, pos = _binary(path, data, pos, header)
        else:
            vectors, pos = _ascii(path, data, pos, header)
        plots.append({"plotname": header["plotname"], "flags": header["flags"], "vectors": vectors})
    return plots


def _line(data, pos):
    """The line at pos and the position after it; a last line with no newline is returned
    with its newline missing, so that _ascii can tell a cut-off value."""
    end = data.find(b"\n", pos)
    if end < 0:
        return data[pos:].decode("latin-1"), len(data)
    return data[pos:end].decode("latin-1").rstrip("\r"), end + 1


def _header(path, data, pos):
    """The header's fields, up to and including its Binary: or Values: line."""
    fields, names = {}, None
    while pos < len(data):
        text, pos = _line(data, pos)
        key, colon, value = text.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values") and colon:
            break
        if key == "variables" and colon:
            names, pos = _variables(path, data, pos, fields)
        elif colon and not text[:1].isspace():
            fields[key] = value.strip()
        elif text.strip():
            raise RawFileError(f"{path}: header line {text!r} does not parse")
    else:
        raise RawFileError(f"{path}: the header has no 'Binary:' or 'Values:' line")
    if names is None:
        raise RawFileError(f"{path}: the header has no 'Variables:' section")
    points = _count(path, fields, "no. points")
    return {"form": key, "names": names, "points": points, "plotname": fields.get("plotname", ""),
            "flags": fields.get("flags", ""), "complex": "complex" in fields.get("flags", "").lower().split()}, pos


def _count(path, fields, key):
    if key not in fields:
        raise RawFileError(f"{path}: the header has no '{key.title()}:' line")
    try:
        number = int(fields[key])
    except ValueError:
        raise RawFileError(f"{path}: '{key.title()}: {fields[key]}' is not a count") from None
    if number < 0:
        raise RawFileError(f"{path}: '{key.title()}: {number}' is negative")
    return number


def _variables(path, data, pos, fields):
    count = _count(path, fields, "no. variables")
    if count < 1:
        raise RawFileError(f"{path}: a plot needs at least one variable")
    names = []
    for number in range(count):
        text, pos = _line(data, pos)
        words = text.split()
        if len(words) < 3 or words[0] != str(number):
            raise RawFileError(f"{path}: variable line {text!r} does not parse (expected: {number} NAME TYPE)")
        names.append(words[1].lower())
    return names, pos


def _binary(path, data, pos, header):
    names, points, width = header["names"], header["points"], 2 if header["complex"] else 1
    size = points * len(names) * width * 8
    if len(data) - pos < size:
        raise RawFileError(f"{path}: truncated binary block: {len(data) - pos} bytes of {size} "
                           f"({points} points of {len(names)} {header['flags']} variables)")
    table = np.frombuffer(data, "<f8", points * len(names) * width, pos).reshape(points, len(names) * width)
    if header["complex"]:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    return _vectors(names, table, header["complex"]), pos + size


def _ascii(path, data, pos, header):
    names, points = header["names"], header["points"]
    table = np.zeros((points, len(names)), complex if header["complex"] else float)
    for point in range(points):
        for column in range(len(names)):
            text = ""
            while not text.strip():
                if pos >= len(data):
                    raise RawFileError(f"{path}: truncated: {point} of {points} points, "
                                       f"the file ends at variable {column} of point {point}")
                text, pos = _line(data, pos)
                if pos == len(data) and not data.endswith(b"\n"):
                    raise RawFileError(f"{path}: truncated: the file ends inside point {point}, at {text!r}")
            words = text.split()
            if column == 0:
                if len(words) != 2 or words[0] != str(point):
                    raise RawFileError(f"{path}: value line {text!r} does not parse (expected: {point} VALUE)")
                words = words[1:]
            if len(words) != 1:
                raise RawFileError(f"{path}: value line {text!r} does not parse (expected one value)")
            table[point, column] = _number(path, words[0], header["complex"], text)
    return _vectors(names, table, header["complex"]), pos


def _number(path, word, is_complex, text):
    try:
        if is_complex:
            real, imag = word.split(",")
            return complex(float(real), float(imag))
        return float(word)
    except ValueError:
        raise RawFileError(f"{path}: value line {text!r} does not parse") from None


def _vectors(names, table, is_complex):
    vectors = {name: table[:, column].copy() for column, name in enumerate(names)}
    if is_complex:
        vectors[names[0]] = vectors[names[0]].real.copy()
    return vectors
