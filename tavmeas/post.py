"""Shared parts of the benches' post scripts."""

import os
import pathlib

from .raw import read


def trace(file, vector):
    """(x, values) of one vector of a raw file in the run folder $SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    x, vectors = read(pathlib.Path(folder) / file)
    if vector.lower() not in vectors:
        raise ValueError(f"no vector {vector} in {file}; it holds {', '.join(vectors)}")
    return x, vectors[vector.lower()]
