"""Settling time of a step response."""

import numpy as np


def step_record(time, signal, start):
    """time and signal as float arrays, checked as one record of a step at start."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 3:
        raise ValueError("time and signal must be equal 1-D arrays of at least 3 points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(signal)):
        raise ValueError("the record holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    if not 0 <= start < time[-1]:
        raise ValueError(f"start {start:g} s lies outside the record")
    return time, signal


def settle_time(time, signal, start, tolerance=0.01, tail=0.1):
    """Time after start at which signal enters, and stays within, tolerance of its final value.

    The final value is the mean of the last `tail` share of the record. The record must end
    settled: when its last sample is outside the band the response never settled here, and
    ValueError is raised rather than a time being guessed.
    """
    time, signal = step_record(time, signal, start)
    final = signal[time >= time[-1] - tail * (time[-1] - start)].mean()
    if final == 0:
        raise ValueError("the final value is zero, so a relative band has no meaning")
    error = np.abs(signal / final - 1)
    if error[-1] > tolerance:
        raise ValueError(f"the record ends {error[-1]:.2%} from its final value, outside the {tolerance:.0%} band")

    after = time >= start
    outside = np.nonzero(after & (error > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]

    # the crossing into the band, interpolated between the last sample outside and the next
    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last]) - start
