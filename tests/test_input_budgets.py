import math

import pytest

from scripts import input_budgets


def corner_log(fc, dark=0.98):
    names = {"0u2": fc[0], "0u5": fc[1], "1u": fc[2], "2u": fc[3], "4u": fc[4], "6u": fc[5]}
    lines = ["Circuit: * run at tt", f"gain_dark           =  {dark:e}"]
    lines += [f"fc_{level}_khz = {value:e}" for level, value in names.items()]
    return "\n".join(lines) + "\n"


def test_spread_known_answer():
    mean, sigma, low, high = input_budgets.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))
    assert low == pytest.approx(2.5 - 3 * math.sqrt(5 / 3))
    assert high == pytest.approx(2.5 + 3 * math.sqrt(5 / 3))


def test_spread_needs_two_samples():
    with pytest.raises(ValueError):
        input_budgets.spread([1.0])


@pytest.mark.parametrize("low, high", [(500.0, 1400.0), (1400.0, 500.0)])
def test_widest_step_picks_the_larger_of_either_sign(low, high):
    found = input_budgets.figures(corner_log([high, 1100.0, 1000.0, low, 1000.0, 1050.0]))
    step, level = input_budgets.widest_step(found)
    assert step == pytest.approx(-50.0)
    assert level == ("2u" if low < high else "0u2")


@pytest.mark.parametrize("budget, figure, prefix", [("dark", "dark_na", "dark"),
                                                     ("flag", "flag_margin_na", "flag_margin")])
def test_spread_from_sample_logs(tmp_path, capsys, budget, figure, prefix):
    for index, value in enumerate([100.0, 200.0, 300.0], start=1):
        folder = tmp_path / f"tt_sample_{index}"
        folder.mkdir()
        (folder / "run.log").write_text(f"noise\n{figure} = {value:e}\nother_na = 1\n")
    assert input_budgets.main([budget, str(tmp_path)]) == 0
    printed = input_budgets.figures(capsys.readouterr().out)
    assert printed[f"{prefix}_mean_na"] == pytest.approx(200.0)
    assert printed[f"{prefix}_sigma_na"] == pytest.approx(100.0)
    assert printed[f"{prefix}_low_na"] == pytest.approx(-100.0)
    other = "flag" if budget == "dark" else "dark"
    assert input_budgets.main([other, str(tmp_path)]) == 1


def test_missing_or_garbled_input_fails(tmp_path):
    assert input_budgets.main(["dark", str(tmp_path)]) == 1
    assert input_budgets.main(["light", str(tmp_path)]) == 1
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "run.log").write_text(corner_log([1, 2, 3, 4, 5, 6]).replace("fc_0u5_khz", "fc_0u5_khz_cut"))
    assert input_budgets.main(["light", str(tmp_path)]) == 1
    sample = tmp_path / "tt_sample_1"
    sample.mkdir()
    (sample / "run.log").write_text("dark_na = garbled\n")
    assert input_budgets.main(["dark", str(tmp_path)]) == 1
