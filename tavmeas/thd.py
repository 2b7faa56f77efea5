"""Total harmonic distortion of a sampled waveform (an ngspice transient)."""

import math

import numpy as np


def thd_db(time, signal, frequency, periods=None, points=4096, harmonics=9):
    """THD in dB: 20 log10(sqrt(sum of the powers of harmonics 2..harmonics) / fundamental).

    The window is whole periods at the END of the record (the settled part): `periods` of
    them, or as many as fit. It is resampled uniformly to `points` points by linear
    interpolation (ngspice's steps are uneven, so keep the simulator's step fine), the DC
    is removed and it is FFTed; as the window holds whole periods, harmonic k sits in bin
    k * periods and no window function is needed. Harmonics at or above Nyquist are left out.
    Raises ValueError on a record shorter than one period (or than `periods`), a time that
    does not increase, NaN, a frequency that is not positive, or a fundamental of zero.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be 1-D arrays of equal length, at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("time or signal holds NaN or infinity")
    if not np.all(np.diff(time) > 0):
        raise ValueError("time does not increase")
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"the fundamental frequency must be positive, not {frequency}")
    if harmonics < 2 or points < 8:
        raise ValueError("needs harmonics >= 2 and points >= 8")
    period = 1.0 / frequency
    fit = math.floor((time[-1] - time[0]) / period * (1 + 1e-9))
    if fit < 1:
        raise ValueError(f"the record lasts {time[-1] - time[0]:.4g} s, shorter than one period ({period:.4g} s)")
    periods = fit if periods is None else int(periods)
    if not 1 <= periods <= fit:
        raise ValueError(f"asked for {periods} periods, the record holds {fit} whole periods")
    start = max(time[-1] - periods * period, time[0])
    grid = start + np.arange(points) * (periods * period / points)
    sampled = np.interp(grid, time, signal)
    spectrum = np.abs(np.fft.rfft(sampled - sampled.mean()))
    fundamental = spectrum[periods]
    if not fundamental > 1e-12 * max(np.max(np.abs(sampled)), np.finfo(float).tiny) * points:
        raise ValueError(f"the fundamental at {frequency:g} Hz is zero")
    bins = [k * periods for k in range(2, harmonics + 1) if k * periods < points // 2]
    rest = math.sqrt(sum(spectrum[b] ** 2 for b in bins))
    return 20 * math.log10(rest / fundamental) if rest > 0 else -math.inf
