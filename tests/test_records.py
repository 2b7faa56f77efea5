import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "model"))

from records import ModelRun, RunError, comment_line  # noqa: E402


@pytest.fixture
def model_run(tmp_path):
    (tmp_path / "header.spice").write_text("* ss_cold\n.temp -20\n")
    (tmp_path / "cells.spice").write_text("* The cells of bench model\n* gm_core, extracted by Magic\n")
    (tmp_path / "model_params.spice").write_text(".model tavsqrtfilter_model tavsqrtfilter beta=1\n")
    (tmp_path / "tavsqrtfilter.osdi").write_bytes(b"\0")
    return ModelRun(tmp_path, given=True)


def test_run_folder_names_its_corner(model_run):
    assert model_run.corner == "ss_cold"
    assert model_run.gm_core == "gm_core extracted"
    line = comment_line("record-thd", "model/record_thd.py", ["--run", "x"], model_run)
    assert line.startswith("# python3 model/record_thd.py --run x: model fitted at ss_cold in ")
    assert "transistors at ss_cold, gm_core extracted" in line


def test_missing_run_file_is_an_error(model_run):
    (model_run.folder / "tavsqrtfilter.osdi").unlink()
    with pytest.raises(RunError, match="tavsqrtfilter.osdi"):
        ModelRun(model_run.folder, given=True)


@pytest.mark.parametrize("template, values", [
    ("record_thd.sp", {"peak": "2u", "raw": "thd.raw"}),
    ("record_tuning.sp", {"current": "4u", "data": "ac.txt"}),
])
def test_decks_differ_only_in_the_filter(model_run, template, values):
    model = model_run.deck(template, "model", **values).splitlines()
    transistors = model_run.deck(template, "transistors", **values).splitlines()
    assert "set num_threads=1" in model and "set num_threads=1" in transistors
    assert any(line.startswith("pre_osdi ") for line in model)
    assert any(line.endswith(" tavsqrtfilter_model") and line.startswith("n") for line in model)
    assert any(line.endswith(" tavsqrtfilter") and line.startswith("x") for line in transistors)
    assert not any("$" in line for line in model + transistors)

    def common(lines, cell):
        return [line for line in lines[1:] if line and not line.startswith((".include", "pre_osdi", ".nodeset"))
                and not line.endswith(f" {cell}")]

    assert common(model, "tavsqrtfilter_model") == common(transistors, "tavsqrtfilter")
    assert not any(line.startswith(".nodeset") for line in model)
    instances = [line.split()[0] for line in transistors if line.endswith(" tavsqrtfilter")]
    nodesets = [line for line in transistors if line.startswith(".nodeset")]
    assert len(nodesets) == 1
    assert all(f"v({name}.xint.waking)=0" in nodesets[0] for name in instances)
