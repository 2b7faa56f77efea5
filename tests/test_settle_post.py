import math

import numpy as np
import pytest

from test_scripts import run


def two_steps():
    """4 uA, a step to 5 uA at 2 us (tau 0.1 us), then to 3 uA at 12 us (tau 0.2 us)."""
    time = np.linspace(0, 22e-6, 44001)
    first = np.where(time > 2e-6, 1 - np.exp(-(time - 2e-6) / 0.1e-6), 0)
    second = np.where(time > 12e-6, 1 - np.exp(-(time - 12e-6) / 0.2e-6), 0)
    return time, 4e-6 + 1e-6 * first - 2e-6 * second


def test_settle_post_times_each_window(write_raw, tmp_path):
    write_raw("toggle.raw", ["time", "i(vout)"], list(two_steps()))
    done = run(["benches/settle_post.py", "toggle.raw", "t_up_us:i(vout):2e-6:12e-6", "t_down_us:i(vout):12e-6:22e-6"],
               {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["t_up_us"]) == pytest.approx(0.1 * math.log(20), rel=0.01)
    assert float(figures["t_down_us"]) == pytest.approx(0.2 * math.log(200 / 3), rel=0.01)


@pytest.mark.parametrize("args", [
    ["toggle.raw", "t_up_us:i(vout):2e-6:30e-6"],
    ["toggle.raw", "t_up_us:i(vin):2e-6:12e-6"],
    ["toggle.raw", "t_up_us:i(vout):12e-6:2e-6"],
    ["absent.raw", "t_up_us:i(vout):2e-6:12e-6"],
    ["cut.raw", "t_up_us:i(vout):2e-6:12e-6"],
])
def test_settle_post_fails_without_a_figure(write_raw, tmp_path, args):
    path = write_raw("toggle.raw", ["time", "i(vout)"], list(two_steps()))
    (tmp_path / "cut.raw").write_bytes(path.read_bytes()[:-100])
    done = run(["benches/settle_post.py", *args], {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0 and done.stdout == "" and done.stderr


def test_settle_post_prints_the_largest_time_under_its_own_name(write_raw, tmp_path):
    write_raw("toggle.raw", ["time", "i(vout)"], list(two_steps()))
    done = run(["benches/settle_post.py", "toggle.raw", "t_up_us:i(vout):2e-6:12e-6", "t_down_us:i(vout):12e-6:22e-6",
                "--largest", "t_wake_us"], {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(figures) == ["t_up_us", "t_down_us", "t_wake_us"]
    assert figures["t_wake_us"] == figures["t_down_us"]
    assert float(figures["t_up_us"]) < float(figures["t_wake_us"])


@pytest.mark.parametrize("name", ["t_up_us", "t wake", ""])
def test_settle_post_refuses_a_largest_name_in_use_or_malformed(write_raw, tmp_path, name):
    write_raw("toggle.raw", ["time", "i(vout)"], list(two_steps()))
    done = run(["benches/settle_post.py", "toggle.raw", "t_up_us:i(vout):2e-6:12e-6", "--largest", name],
               {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0 and done.stdout == "" and done.stderr


def test_settle_post_prints_no_largest_when_a_window_fails(write_raw, tmp_path):
    write_raw("toggle.raw", ["time", "i(vout)"], list(two_steps()))
    done = run(["benches/settle_post.py", "toggle.raw", "t_up_us:i(vout):2e-6:12e-6", "t_down_us:i(vin):12e-6:22e-6",
                "--largest", "t_wake_us"], {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0 and done.stdout == "" and done.stderr


def test_settle_time_of_a_record_saved_from_after_its_window_start():
    from tavmeas.settle import settle_time

    time, signal = two_steps()
    later = (time >= 1e-6) & (time <= 12e-6)
    assert settle_time(time[later], signal[later], 0) == pytest.approx(2e-6 + 0.1e-6 * math.log(20), rel=0.01)
