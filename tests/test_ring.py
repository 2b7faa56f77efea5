import math

import numpy as np
import pytest

from test_scripts import run
from tavmeas.ring import ring_damping


def step_response(damping, start=100e-9, frequency=10e6, tail=0.3):
    """A 1 ns edge, then a pole pair of the given damping and a slow settling of its own."""
    time = np.linspace(0, 600e-9, 24001)
    t = np.clip(time - start, 0, None)
    w = 2 * math.pi * frequency / math.sqrt(1 - damping ** 2)
    wd = w * math.sqrt(1 - damping ** 2)
    ring = 1 - np.exp(-damping * w * t) * (np.cos(wd * t) + damping / math.sqrt(1 - damping ** 2) * np.sin(wd * t))
    slow = tail * (1 - np.exp(-t / 400e-9))
    return time, 1e-3 * (ring + slow)


@pytest.mark.parametrize("damping", [0.2, 0.45])
def test_damping_of_a_known_pole_pair(damping):
    time, signal = step_response(damping, tail=0.0)
    ratio, found = ring_damping(time, signal, 100e-9)
    assert ratio == pytest.approx(math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2)), rel=0.02)
    assert found == pytest.approx(damping, abs=0.01)


def test_a_slow_tail_moves_it_little():
    time, signal = step_response(0.3)
    assert ring_damping(time, signal, 100e-9)[1] == pytest.approx(0.3, abs=0.05)


def test_halved_damping_is_told_apart():
    low = ring_damping(*step_response(0.2), 100e-9)[1]
    high = ring_damping(*step_response(0.4), 100e-9)[1]
    assert high > 1.6 * low


def test_a_record_that_never_swings_back_fails():
    time = np.linspace(0, 600e-9, 6001)
    signal = 1 - np.exp(-np.clip(time - 100e-9, 0, None) / 20e-9)
    with pytest.raises(ValueError, match="swings back|turns"):
        ring_damping(time, signal, 100e-9)


def test_a_negative_step_reads_the_same():
    time, signal = step_response(0.3, tail=0.0)
    assert ring_damping(time, -signal, 100e-9)[1] == pytest.approx(ring_damping(time, signal, 100e-9)[1], abs=1e-9)


@pytest.mark.parametrize("args", [
    ["ring.raw", "v(d4)", "100e-9", "d4"],
    ["ring.raw", "v(x)", "100e-9", "d4"],
    ["ring.raw", "v(d4)", "1e-3", "d4"],
    ["ring.raw", "v(d4)", "100e-9", "4d"],
    ["absent.raw", "v(d4)", "100e-9", "d4"],
    ["cut.raw", "v(d4)", "100e-9", "d4"],
])
def test_ring_post(write_raw, tmp_path, args):
    time, signal = step_response(0.25)
    path = write_raw("ring.raw", ["time", "v(d4)"], [time, signal])
    (tmp_path / "cut.raw").write_bytes(path.read_bytes()[:-100])
    done = run(["benches/ring_post.py", *args], {"SIGNOFF_DIR": str(tmp_path)})
    if args == ["ring.raw", "v(d4)", "100e-9", "d4"]:
        assert done.returncode == 0, done.stderr
        figures = dict(line.split(" = ") for line in done.stdout.splitlines())
        assert list(figures) == ["d4_ratio", "d4_damping"]
        assert float(figures["d4_damping"]) == pytest.approx(0.25, abs=0.03)
    else:
        assert done.returncode != 0 and done.stdout == "" and done.stderr
