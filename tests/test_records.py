import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "model"))

import record_tuning  # noqa: E402
import records  # noqa: E402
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
                and not line.endswith(f" {cell}") and line != "op" and not line.startswith("print v(")]

    assert common(model, "tavsqrtfilter_model") == common(transistors, "tavsqrtfilter")
    assert not any(line.startswith(".nodeset") for line in model)
    instances = [line.split()[0] for line in transistors if line.endswith(" tavsqrtfilter")]
    nodesets = [line for line in transistors if line.startswith(".nodeset")]
    assert len(nodesets) == 1
    assert all(f"v({name}.waking)=0" in nodesets[0] for name in instances)
    # every nodeset node printed after an operating point, so a name that has gone fails the run
    nodes = [item.split("=")[0] for item in nodesets[0].split()[1:]]
    check = transistors.index("op")
    assert transistors[check + 1].split()[1:] == nodes
    assert "op" not in model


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
    # the operating point as the ac bench takes it: its optran line, no transient fallback, and the flags
    # set by the wake window, not by a nodeset
    bench = (ROOT / "benches" / "bq_ac.inc").read_text().splitlines()
    assert [line for line in bench if line.startswith(".options")] == \
        [line for line in transistors if line.startswith(".options")]
    optran = [line for line in transistors if line.startswith("optran")]
    assert optran == [line.strip() for line in bench if line.startswith("optran")]
    assert optran[0].split()[4] == "0"
    assert not any(line.startswith(".nodeset") for line in transistors)


def test_section_decks_need_the_bench_optran(section_run, tmp_path, monkeypatch):
    shared = tmp_path / "bq_ac.inc"
    shared.write_text("\n".join(line for line in (ROOT / "benches" / "bq_ac.inc").read_text().splitlines()
                                if not line.startswith("optran")))
    monkeypatch.setattr(records, "SECTION_BENCH", shared)
    with pytest.raises(RunError, match="bq_ac.inc: 0 optran lines"):
        section_run.deck("record_thd.sp", "transistors", peak="2u", raw="thd.raw")


def test_section_ac_on_the_run_cells(section_run):
    decks = section_run.section_ac(2, "transistors_2u.txt")
    assert list(decks) == ["fast", "slow"]
    for name, level in (("fast", "0"), ("slow", "{vdd}")):
        output, text = decks[name]
        assert output == f"transistors_2u_{name}.txt"
        deck = text.splitlines()
        includes = [line.split()[1] for line in deck if line.startswith(".include")]
        assert includes[:2] == [str(section_run.folder / "header.spice"), str(section_run.folder / "cells.spice")]
        assert includes[2:] == [str(ROOT / name) for name in SECTION.files]
        assert f"vrng rngset 0 {level}" in deck and "iin iin 0 dc 2u ac 1" in deck
        assert f"wrdata {output} i(vout)" in deck and "xi0 i0 vb tuning_set" in deck


def test_simulate_runs_each_range_of_the_section(section_run, tmp_path, monkeypatch):
    ran = {}

    def run_all(workdir, jobs, explain=None):
        ran.update({name: outputs for name, _, outputs in jobs})
        ran["explained"] = explain("transistors_4u_fast.txt", "op simulation(s) aborted")
        ran["model explained"] = explain("model_4u.txt", "op simulation(s) aborted")

    monkeypatch.setattr(records, "run_all", run_all)
    workdir = ROOT / "build" / "records" / "test"
    outputs = records.simulate(section_run, workdir, "record_tuning.sp", {"transistors": (4,), "model": (2, 4)}, ".txt",
                               lambda current, data: {"current": f"{current:g}u", "data": data},
                               section_run.section_ac)
    assert outputs["transistors"] == {4: {"fast": workdir / "transistors_4u_fast.txt",
                                          "slow": workdir / "transistors_4u_slow.txt"}}
    assert outputs["model"] == {2: workdir / "model_2u.txt", 4: workdir / "model_4u.txt"}
    assert ran["transistors_4u_fast.txt"] == ["transistors_4u_fast.txt"]
    assert "transistors_4u_slow.txt" in ran and "model_2u.txt" in ran
    assert str(ran["explained"]).startswith("transistors_4u_fast.txt: no operating point")
    assert ran["model explained"] is None


def test_run_all_words_a_failure(tmp_path, monkeypatch):
    def run_deck(workdir, name, text, outputs):
        (workdir / f"{name}.log").write_text("bq_ac: a wake flag is not set at the operating point\n")
        raise RunError(f"{name}: ngspice exit 1")

    monkeypatch.setattr(records, "run_deck", run_deck)
    with pytest.raises(RunError, match="^deck: a wake flag is not set"):
        records.run_all(tmp_path, [("deck", "", [])], records.section_failure)
    with pytest.raises(RunError, match="^deck: ngspice exit 1$"):
        records.run_all(tmp_path, [("deck", "", [])])


def test_tuning_reads_one_file_or_one_a_range(tmp_path):
    freq = np.geomspace(1e3, 1e8, 201)
    fast, slow = (1 / (1 + 1j * freq / fc) for fc in (1e6, 250e3))
    np.savetxt(tmp_path / "both.txt", np.column_stack([freq, fast.real, fast.imag, freq, slow.real, slow.imag]))
    for name, response in (("fast", fast), ("slow", slow)):
        np.savetxt(tmp_path / f"{name}.txt", np.column_stack([freq, response.real, response.imag]))
    together = record_tuning.measure(tmp_path / "both.txt")
    apart = record_tuning.measure({name: tmp_path / f"{name}.txt" for name in ("fast", "slow")})
    assert together == pytest.approx({"fast": 1e3, "slow": 250}, rel=0.02)
    assert apart == pytest.approx(together)
    with pytest.raises(RunError, match="not fast, slow"):
        record_tuning.measure({"fast": tmp_path / "fast.txt"})
    with pytest.raises(RunError, match="columns"):
        record_tuning.measure({"fast": tmp_path / "both.txt", "slow": tmp_path / "slow.txt"})
