import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "model"))

from records import SECTION, ModelRun, RunError, comment_line  # noqa: E402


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


@pytest.fixture
def section_run(tmp_path):
    (tmp_path / "header.spice").write_text("* ff_hot\n.temp 85\n")
    (tmp_path / "cells.spice").write_text("* The cells of bench bq_model\n* gm_core, extracted by Magic\n")
    (tmp_path / "model_params.spice").write_text(".model tavsqrtbiquad_model tavsqrtbiquad beta=1\n")
    (tmp_path / "tavsqrtbiquad.osdi").write_bytes(b"\0")
    return ModelRun(tmp_path, given=True, design=SECTION, config="signoff/wip.toml")


def test_section_run_needs_its_own_model(section_run):
    (section_run.folder / "tavsqrtbiquad.osdi").unlink()
    (section_run.folder / "tavsqrtfilter.osdi").write_bytes(b"\0")
    with pytest.raises(RunError, match="tavsqrtbiquad.osdi"):
        ModelRun(section_run.folder, given=True, design=SECTION)


def test_section_source_names_its_bench(section_run):
    section_run.given = False
    assert section_run.source() == "model fitted at ff_hot by signoff sim signoff/wip.toml bq_model --corner ff_hot"
    assert SECTION.runs("signoff/wip.toml") == ROOT / "build" / "signoff" / "wip.sim.bq_model" / "spec" / "bq_model"


@pytest.mark.parametrize("template, values", [
    ("record_thd.sp", {"peak": "2u", "raw": "thd.raw"}),
    ("record_tuning.sp", {"current": "4u", "data": "ac.txt"}),
])
def test_section_decks_differ_only_in_the_section(section_run, template, values):
    model = section_run.deck(template, "model", **values).splitlines()
    transistors = section_run.deck(template, "transistors", **values).splitlines()
    assert model[0].startswith("* tavsqrtbiquad ") and transistors[0].startswith("* tavsqrtbiquad ")
    assert any(line.endswith(" tavsqrtbiquad_model") and line.startswith("n") for line in model)
    assert any(line.endswith(" tavsqrtbiquad") and line.startswith("x") for line in transistors)
    assert not any("$" in line for line in model + transistors)

    def common(lines, cell):
        return [line for line in lines[1:] if line and not line.startswith(
            (".include", "pre_osdi", ".nodeset", ".options", "optran")) and not line.endswith(f" {cell}")]

    assert common(model, "tavsqrtbiquad_model") == common(transistors, "tavsqrtbiquad")
    assert not any(line.startswith((".options", "optran", ".nodeset")) for line in model)
    bench = (ROOT / "benches" / "bq_ac.sp").read_text().splitlines()
    assert [line for line in bench if line.startswith(".options")] == \
        [line for line in transistors if line.startswith(".options")]
    assert [line.strip() for line in bench if line.startswith("optran")] == \
        [line for line in transistors if line.startswith("optran")]
    nodeset = next(line for line in transistors if line.startswith(".nodeset"))
    for name in [line.split()[0] for line in transistors if line.endswith(" tavsqrtbiquad")]:
        for integrator in ("xa", "xb"):
            assert f"v({name}.{integrator}.waking)=0" in nodeset
            assert f"v({name}.{integrator}.awake)={{vdd}}" in nodeset


def test_section_ac_on_the_run_cells(section_run):
    deck = section_run.section_ac(2, "transistors_2u.txt").splitlines()
    includes = [line.split()[1] for line in deck if line.startswith(".include")]
    assert includes[:2] == [str(section_run.folder / "header.spice"), str(section_run.folder / "cells.spice")]
    assert includes[2:] == [str(ROOT / name) for name in SECTION.files]
    assert "iinf iinf 0 dc 2u ac 1" in deck and "wrdata transistors_2u.txt i(voutf) i(vouts)" in deck
