"""Puts the repository's root on sys.path (for tavmeas) and gives the tests a raw-file writer."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


def raw_text(names, columns, plotname="Transient Analysis", binary=True, points=None):
    """Bytes of one plot in ngspice's raw layout (as ngspice 45 writes it with `write`).

    names: variable names, the scale first; columns: one array for each (complex for ac).
    points: what "No. Points:" announces (default: the true count), padded as by `-r`.
    """
    columns = [np.asarray(column) for column in columns]
    is_complex = any(np.iscomplexobj(column) for column in columns)
    count = len(columns[0])
    kinds = {"time": "time", "frequency": "frequency grid=3"}
    header = [
        "Title: * test deck",
        "Date: Thu Dec 24 03:24:39  2026",
        "Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {count if points is None else points:<8}",
        "Variables:",
        *(f"\t{i}\t{name}\t{kinds.get(name, 'current' if name.startswith('i(') else 'voltage')}"
          for i, name in enumerate(names)),
        "Binary:" if binary else "Values:",
    ]
    text = ("\n".join(header) + "\n").encode()
    table = np.column_stack([column.astype(complex if is_complex else float) for column in columns])
    if binary:
        if is_complex:
            table = np.stack([table.real, table.imag], axis=-1)
        return text + np.ascontiguousarray(table, "<f8").tobytes()
    lines = []
    for point, row in enumerate(table):
        words = [f"{v.real:.15e},{v.imag:.15e}" if is_complex else f"{v:.15e}" for v in row]
        lines += [f" {point}\t{words[0]}", *(f"\t{word}" for word in words[1:]), ""]
    return text + ("\n".join(lines) + "\n").encode()


@pytest.fixture
def write_raw(tmp_path):
    """write_raw(name, names, columns, **options) -> path of a raw file in tmp_path."""

    def write(name, names, columns, **options):
        path = tmp_path / name
        path.write_bytes(raw_text(names, columns, **options))
        return path

    return write
