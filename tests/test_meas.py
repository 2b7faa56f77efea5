import math

import numpy as np
import pytest

from tavmeas.corners import worst
from tavmeas.cutoff import cutoff, gain_at
from tavmeas.thd import thd_db

F0 = 100e3


def wave(time, third=0.01, second=0.0):
    phase = 2 * math.pi * F0 * time
    return 4e-6 + 2e-6 * (np.sin(phase) + third * np.sin(3 * phase + 0.3) + second * np.cos(2 * phase))


def test_thd_of_a_known_third_harmonic():
    time = np.linspace(0, 10 / F0, 20001)
    assert thd_db(time, wave(time), F0) == pytest.approx(-40.0, abs=0.2)
    assert thd_db(time, wave(time, 0.02), F0) == pytest.approx(-33.98, abs=0.2)
    both = 20 * math.log10(math.hypot(0.01, 0.003))
    assert thd_db(time, wave(time, 0.01, 0.003), F0) == pytest.approx(both, abs=0.2)


def test_thd_on_uneven_steps():
    rng = np.random.default_rng(1)
    time = np.concatenate([[0], np.cumsum(rng.uniform(0.2, 1.8, 30000))])
    time *= 8 / F0 / time[-1]
    assert np.ptp(np.diff(time)) > np.mean(np.diff(time))
    assert thd_db(time, wave(time), F0) == pytest.approx(-40.0, abs=0.2)


def test_thd_takes_whole_periods_at_the_end():
    time = np.linspace(0, 10.37 / F0, 30000)
    assert thd_db(time, wave(time), F0) == pytest.approx(-40.0, abs=0.2)
    # a start-up that dies out before the last 3 periods: those alone are clean
    settling = wave(time) + 3e-6 * (time < 4 / F0) * np.sin(2 * math.pi * 2.5 * F0 * time)
    assert thd_db(time, settling, F0, periods=3) == pytest.approx(-40.0, abs=0.2)
    assert thd_db(time, settling, F0) > -30


def test_thd_refuses_bad_records():
    time = np.linspace(0, 0.9 / F0, 1000)
    with pytest.raises(ValueError, match="shorter than one period"):
        thd_db(time, wave(time), F0)
    time = np.linspace(0, 3 / F0, 1000)
    with pytest.raises(ValueError, match="whole periods"):
        thd_db(time, wave(time), F0, periods=4)
    with pytest.raises(ValueError, match="does not increase"):
        thd_db(time[::-1], wave(time), F0)
    with pytest.raises(ValueError, match="NaN"):
        thd_db(time, np.where(time > 1 / F0, np.nan, wave(time)), F0)
    with pytest.raises(ValueError, match="zero"):
        thd_db(time, np.full_like(time, 4e-6), F0)
    with pytest.raises(ValueError, match="positive"):
        thd_db(time, wave(time), 0.0)


FC = 1e6
FREQ = np.logspace(3, 9, 121)  # 20 points a decade, as in .ac dec 20


def pole(fc, gain=1.0):
    return gain / np.sqrt(1 + (FREQ / fc) ** 2)


def test_cutoff_of_a_single_pole():
    assert cutoff(FREQ, pole(FC)) == pytest.approx(FC, rel=0.01)
    assert cutoff(FREQ, pole(FC, gain=0.93)) == pytest.approx(FC, rel=0.01)
    assert cutoff(FREQ, pole(2 * FC)) == pytest.approx(2 * FC, rel=0.01)
    assert not 0.99 * FC < cutoff(FREQ, pole(2 * FC)) < 1.01 * FC


def test_cutoff_takes_complex_response():
    response = 1 / (1 + 1j * FREQ / FC)
    assert cutoff(FREQ, response) == pytest.approx(FC, rel=0.01)


def test_gain_at_a_tenth_of_cutoff():
    assert gain_at(FREQ, pole(FC), FC / 10) == pytest.approx(1 / math.sqrt(1.01), rel=1e-4)
    between = np.logspace(3, 9, 100)  # fc/10 falls between points
    assert gain_at(between, 1 / np.sqrt(1 + (between / FC) ** 2), FC / 10) == pytest.approx(1 / math.sqrt(1.01), rel=2e-4)


def test_cutoff_refuses_bad_responses():
    with pytest.raises(ValueError, match="never falls"):
        cutoff(FREQ, pole(1e10))
    with pytest.raises(ValueError, match="non-empty"):
        cutoff([], [])
    with pytest.raises(ValueError, match="equal length"):
        cutoff(FREQ, pole(FC)[:-1])
    with pytest.raises(ValueError, match="increasing"):
        cutoff(FREQ[::-1], pole(FC))
    with pytest.raises(ValueError, match="outside"):
        gain_at(FREQ, pole(FC), 1e10)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_either_order(order):
    def pick(values, **limits):
        return worst(dict(list(values.items())[::order]), **limits)

    values = {"tt": 1.00, "ss_cold": 0.93, "ff_hot": 1.06}
    assert pick(values, limit_max=1.1) == ("ff_hot", 1.06)
    assert pick(values, limit_min=0.9) == ("ss_cold", 0.93)
    assert pick(values, limit_min=0.9, limit_max=1.1) == ("ss_cold", 0.93)
    assert pick({"a": 0.93, "b": 1.08}, limit_min=0.9, limit_max=1.1) == ("b", 1.08)
    assert pick({"a": -45.0, "b": -41.0}, limit_max=-40) == ("b", -41.0)
    assert pick({"a": 1200.0, "b": 700.0}, limit_min=600, limit_max=1400) == ("b", 700.0)


def test_worst_refuses_empty_and_nan():
    with pytest.raises(ValueError):
        worst({}, limit_max=1)
    with pytest.raises(ValueError, match="NaN"):
        worst({"tt": 1.0, "ss": float("nan")}, limit_max=2)
