"""Fit the tavsqrtbiquad model at one corner from the first-order filter's block runs and the section's own
C and leads, then compare its cutoff and peaking with the transistor section's."""

import json
import re
import sys
from string import Template

import numpy as np

from fit import (DECKS, NETWORK, NOMINAL, ROOT, RunError, compile_model, corner_environment, cutoff, fit_blocks,
                 model_card, print_network, read_complex, run_deck, spice_number)

SECTION_CELL = ROOT / "cells" / "tavsqrtbiquad.spice"
SECTION_FILES = ("cells/sqdiv.spice", "cells/tavsqrtbiquad.spice", "cells/gm_core_load.spice",
                 "benches/fixture.spice")
SIZES = ("c_side", "lead_len", "bank_side", "bank_lead_len", "outer_lead_len")
INTEGRATORS = ("a", "b")
# The section's ac bench: one section a deck, benches/bq_ac_fast.sp and bq_ac_slow.sp, each setting rngset and
# including the shared benches/bq_ac.inc; each range's rngset level as its deck sets it
RANGES = {"fast": "0", "slow": "{vdd}"}
BENCH_SHARED = ROOT / "benches" / "bq_ac.inc"
BENCH_INCLUDE = ".include bq_ac.inc"
BENCH_RANGE = "vrng rngset 0 "
BENCH_WRITE = "write bq_ac.raw i(vout)"
# the bench's one operating point, at the nominal input; the supply is read right after it
BENCH_OP = "op"
BENCH_INPUT = "iin iin 0 dc 4u ac 1"
BENCH_TUNING = "xi0 i0 vb tuning_source"


def section_bench(name):
    return ROOT / "benches" / f"bq_ac_{name}.sp"


def joined_lines(text):
    """Netlist lines with their + continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(re.sub(r"\s\$\s.*", "", line))
    return lines


def integrator_defaults(netlist_text):
    """The integrator subcircuit's own C and lead sizes."""
    for line in joined_lines(netlist_text):
        words = line.split()
        if words[:2] == [".subckt", "integrator"]:
            given = dict(word.split("=", 1) for word in words if "=" in word and not word.startswith("params:"))
            return {name: float(given[name]) for name in SIZES if name in given}
    raise RunError("no .subckt integrator in the netlist")


def section_sizes(section_text, defaults):
    """C and lead sizes of the section's integrators xa and xb, each falling back on the subcircuit's."""
    sizes = {}
    for line in joined_lines(section_text):
        words = line.split()
        name = words[0].lower()
        if name in (f"x{integrator}" for integrator in INTEGRATORS) and "integrator" in words:
            given = dict(word.split("=", 1) for word in words if "=" in word)
            sizes[name[1:]] = {key: float(given.get(key, defaults.get(key, "nan"))) for key in SIZES}
    missing = [name for name in INTEGRATORS if name not in sizes]
    if missing:
        raise RunError(f"{SECTION_CELL.name}: no integrator instance x{', x'.join(missing)}")
    for name, values in sizes.items():
        unset = [key for key, value in values.items() if np.isnan(value)]
        if unset:
            raise RunError(f"x{name}: no {', '.join(unset)} on the instance or the subcircuit")
    return sizes


def tuning_set(current):
    """The fixture's tuning source with its reference current set."""
    fixture = (ROOT / "benches" / "fixture.spice").read_text()
    found = re.search(r"(?ms)^\.subckt tuning_source .*?^\.ends tuning_source", fixture)
    if not found or fixture.count("iref ref 0 4u") != 1:
        raise RunError("benches/fixture.spice: no tuning_source with iref ref 0 4u")
    return found.group(0).replace("tuning_source", "tuning_set").replace("iref ref 0 4u",
                                                                         f"iref ref 0 {spice_number(current)}")


def once(text, line, where):
    """text with its one line equal to line (stripped); an error if there is not exactly one."""
    count = sum(1 for each in text.splitlines() if each.strip() == line)
    if count != 1:
        raise RunError(f"{where}: {line!r} is there {count} times, not once")


def section_ac_deck(includes, data, name, current=NOMINAL, supply=False):
    """benches/bq_ac_<name>.sp on the given includes, with benches/bq_ac.inc in place of its include and its ac
    written as text to data. supply echoes the section's supply current at the operating point. At another
    current, I0 and the input scale with it."""
    bench_path = section_bench(name)
    bench = bench_path.read_text()
    once(bench, BENCH_INCLUDE, f"benches/{bench_path.name}")
    once(bench, BENCH_RANGE + RANGES[name], f"benches/{bench_path.name}")
    shared = BENCH_SHARED.read_text()
    where = f"benches/{BENCH_SHARED.name}"
    for anchor in (BENCH_WRITE, BENCH_OP, BENCH_INPUT, BENCH_TUNING):
        once(shared, anchor, where)
    if re.search(r"(?m)^\s*\.include ", shared):
        raise RunError(f"{where}: an .include of its own")
    lines = []
    for line in shared.splitlines():
        if line.strip() == BENCH_WRITE:
            line = f"wrdata {data} i(vout)"
        elif line.strip() == BENCH_OP and supply:
            line += '\nlet supply = -i(vdd)\necho "supply = $&supply"'
        elif line.strip() == BENCH_INPUT and current != NOMINAL:
            line = BENCH_INPUT.replace(" 4u ", f" {current * 1e6:.6g}u ")
        elif line.strip() == BENCH_TUNING and current != NOMINAL:
            line = BENCH_TUNING.replace(" tuning_source", " tuning_set")
        lines.append(line)
    section = "\n".join(lines)
    if current != NOMINAL:
        section = tuning_set(current) + "\n" + section
    title, rest = re.sub(r"(?m)^\.include (?!bq_ac\.inc\s*$).*\n", "", bench).split("\n", 1)
    rest = "\n".join(section if line.strip() == BENCH_INCLUDE else line for line in rest.splitlines())
    return title + "\n" + "\n".join(f".include {path}" for path in includes) + "\n" + rest + "\n"


def section_ac_decks(includes, stem, current=NOMINAL, supply=False):
    """One deck a range: {name: (deck name, its data file, text)}, the data file stem_name.txt."""
    return {name: (f"{stem}_{name}", f"{stem}_{name}.txt",
                   section_ac_deck(includes, f"{stem}_{name}.txt", name, current, supply)) for name in RANGES}


def section_failure(name, log):
    """Why the section's ac deck failed, from its log: its operating point, which has no transient fallback,
    or the bench's own words."""
    if re.search(r"operating point could not be simulated|(op|ac) simulation\(s\) aborted", log):
        return RunError(f"{name}: no operating point (Newton, gmin and source stepping failed; "
                        "the bench has no transient fallback)")
    for line in log.splitlines():
        if line.startswith("bq_ac:"):
            return RunError(f"{name}: {line[len('bq_ac:'):].strip()}")
    return None


def run_transistors(env):
    """The transistor section's ac in each range, {name: (freq, response)}, and its supply current at the
    operating point in each range, {name: amps}."""
    workdir = env["workdir"]
    includes = [env["header"], env["netlist"], *(ROOT / path for path in SECTION_FILES)]
    responses, supplies = {}, {}
    for name, (deck, data, text) in section_ac_decks(includes, "transistor_ac", supply=True).items():
        try:
            run_deck(workdir, deck, text, [data])
        except RunError as error:
            log = (workdir / f"{deck}.log").read_text() if (workdir / f"{deck}.log").exists() else ""
            raise (section_failure(deck, log) or error) from None
        found = re.findall(r"^supply = (\S+)", (workdir / f"{deck}.log").read_text(), re.M)
        if len(found) != 1:
            raise RunError(f"{deck}: {len(found)} supply currents printed, not one")
        freq, (response,) = read_complex(workdir / data, 1)
        responses[name] = (freq, response)
        supplies[name] = float(found[0])
    return responses, supplies


def peaking_db(freq, gain):
    gain = abs(gain)
    return float(20 * np.log10(gain.max() / np.interp(1e3, freq, gain)))


def section_params(fit, supply):
    """The first-order fit's laws and lags, each integrator's own network, and the section's supply."""
    shared = {name: value for name, value in fit["params"].items() if name not in NETWORK and name != "idd_ratio"}
    networks = {f"{name}_{integrator}": fit["networks"][integrator][name]
                for integrator in INTEGRATORS for name in NETWORK}
    # each input diode carries the state current Iin + Ioff + Iped from vdd, and the model draws it there
    i0 = shared["iref0"]
    i_state = NOMINAL + (shared["ioff_ratio"] + shared["iped_ratio"]) * i0
    idd_ratio = (supply - 2 * i_state) / i0
    return dict(shared, **networks, idd_ratio=idd_ratio)


def main():
    env = corner_environment()
    workdir = env["workdir"]
    defaults = integrator_defaults((ROOT / env["netlist"]).read_text())
    sizes = section_sizes(SECTION_CELL.read_text(), defaults)
    fit = fit_blocks(env, sizes)

    # the transistor section, one range a deck. Each deck holds one section, so its supply is one section's;
    # the model's supply does not follow the range, so it takes the mean of the two, as the old deck's two
    # sections on one supply, halved, gave it.
    sections, supplies = run_transistors(env)
    supply = sum(supplies.values()) / len(supplies)
    params = section_params(fit, supply)
    (workdir / "model_params.json").write_text(json.dumps(params, indent=1))
    source = (ROOT / "model" / "tavsqrtbiquad.va").read_text()
    card = model_card(params, env["corner"], source, module="tavsqrtbiquad", script="model/fit_biquad.py")
    (workdir / "model_params.spice").write_text(card)

    # the model on the same fixture
    osdi = compile_model(workdir, "tavsqrtbiquad")
    text = Template((DECKS / "model_ac.sp").read_text()).substitute(
        env["subst"], params=str(workdir / "model_params.spice"), osdi=str(osdi), current=spice_number(NOMINAL),
        model="tavsqrtbiquad_model")
    run_deck(workdir, "model_ac", text, ["model_ac.txt"])
    freq_m, (fast_m, slow_m) = read_complex(workdir / "model_ac.txt", 2)

    responses = {"fast": ((freq_m, fast_m), sections["fast"]), "slow": ((freq_m, slow_m), sections["slow"])}
    for name, (model, transistors) in responses.items():
        fc_model, fc_transistors = cutoff(*model), cutoff(*transistors)
        print(f"fc_err_{name}_pct = {100 * abs(fc_model / fc_transistors - 1):.3f}")
        print(f"fc_model_{name}_khz = {fc_model / 1e3:.2f}")
        print(f"fc_transistor_{name}_khz = {fc_transistors / 1e3:.2f}")
        print(f"peaking_model_{name}_db = {peaking_db(*model):.3f}")
        print(f"peaking_transistor_{name}_db = {peaking_db(*transistors):.3f}")
    print(f"beta_ua_per_v2 = {params['beta'] * 1e6:.2f}")
    print(f"vth_mv = {params['vth'] * 1e3:.1f}")
    print(f"kslope = {params['kslope']:.4f}")
    for path in ("ff", "fb"):
        print(f"lag_{path}_ns = {1e9 / (2 * np.pi * params['f0_' + path] * params['q_' + path]):.1f}")
    print(f"idd_section_ua = {supply * 1e6:.2f}")
    print(f"idd_ratio = {params['idd_ratio']:.3f}")
    for integrator in INTEGRATORS:
        print_network(fit["networks"][integrator], f"_{integrator}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, OSError, ValueError, KeyError, np.linalg.LinAlgError) as error:
        print(f"bq_model: {error}", file=sys.stderr)
        sys.exit(1)
