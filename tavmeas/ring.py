"""Damping of a node's ringing after a step, from the decay of its slope."""

import math

import numpy as np

from .settle import step_record


def ring_damping(time, signal, start, step=0.25e-9):
    """(ratio, damping) of the ringing after a step at `start`.

    The slope's largest peak after start is the edge. The signal then turns (its first peak) and
    swings back until it turns again; ratio is the largest slope after that second turn over the
    largest slope of the swing back, and damping is the ratio's damping factor for a pole pair,
    -ln(ratio)/sqrt(pi^2 + ln(ratio)^2). For a second-order response the two are successive
    extremes of its slope, half a ring period apart. A record that never swings back raises
    ValueError, as it holds no ringing to judge.
    """
    time, signal = step_record(time, signal, start)

    grid = np.arange(start, time[-1], step)
    slope = np.gradient(np.interp(grid, time, signal), grid)
    edge = int(np.argmax(np.abs(slope)))
    sign = np.sign(slope[edge])

    turns = np.nonzero(sign * slope[edge:] < 0)[0]
    if len(turns) == 0:
        raise ValueError("the signal never turns after the step")
    first = edge + turns[0]
    back = np.nonzero(sign * slope[first:] > 0)[0]
    if len(back) == 0:
        raise ValueError("the signal never swings back after its first peak")
    second = first + back[0]

    swing = np.max(np.abs(slope[first:second]))
    ratio = np.max(np.abs(slope[second:])) / swing
    if not 0 < ratio < 1:
        raise ValueError(f"the ringing grows (ratio {ratio:.3g})")
    decrement = -math.log(ratio)
    return ratio, decrement / math.hypot(math.pi, decrement)
