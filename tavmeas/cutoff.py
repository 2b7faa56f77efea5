"""-3 dB cutoff and gain at a frequency, from a sampled frequency response."""

import math

import numpy as np


def _response(frequency, magnitude):
    frequency, magnitude = np.asarray(frequency), np.abs(np.asarray(magnitude))
    frequency = frequency.real.astype(float) if np.iscomplexobj(frequency) else frequency.astype(float)
    if frequency.ndim != 1 or frequency.size == 0 or frequency.shape != magnitude.shape:
        raise ValueError("frequency and magnitude must be non-empty 1-D arrays of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise ValueError("frequency or magnitude holds NaN or infinity")
    if frequency[0] <= 0 or not np.all(np.diff(frequency) > 0):
        raise ValueError("frequency must be positive and increasing")
    return frequency, magnitude


def cutoff(frequency, magnitude):
    """The -3 dB frequency: where |magnitude| first falls below 1/sqrt(2) of its value at the
    lowest frequency, interpolated linearly in dB against log frequency between the two points
    that bracket it. magnitude may be complex. Raises ValueError when it never crosses."""
    frequency, magnitude = _response(frequency, magnitude)
    if not magnitude[0] > 0:
        raise ValueError("the gain at the lowest frequency is zero")
    target = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < target)[0]
    if below.size == 0:
        raise ValueError(f"the response never falls 3 dB below its low-frequency gain "
                         f"(up to {frequency[-1]:.4g} Hz)")
    i = below[0]
    pair = magnitude[i - 1:i + 1]
    if pair[1] > 0:
        pair, target = 20 * np.log10(pair), 20 * math.log10(target)
    at = (target - pair[0]) / (pair[1] - pair[0])
    lo, hi = math.log10(frequency[i - 1]), math.log10(frequency[i])
    return 10 ** (lo + at * (hi - lo))


def gain_at(frequency, magnitude, f):
    """|magnitude| at frequency f, interpolated linearly against log frequency.
    Raises ValueError when f lies outside the swept range."""
    frequency, magnitude = _response(frequency, magnitude)
    if not frequency[0] <= f <= frequency[-1]:
        raise ValueError(f"{f:.4g} Hz lies outside the sweep, {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return float(np.interp(math.log10(f), np.log10(frequency), magnitude))
