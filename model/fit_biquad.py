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
BENCH_WRITE = "write bq_ac.raw i(voutf) i(vouts)"
# the operating point at the nominal input, before the ac's own starts
BENCH_DC = 'set dc_slow = "$&dc_slow"'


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


def section_ac_deck(includes, data, current=NOMINAL, supply=False):
    """benches/bq_ac.sp on the given includes, its ac written as text. At another current, I0, the input,
    its step for the DC gain and the nearby starts all scale with it."""
    text = re.sub(r"(?m)^\.include .*\n", "", (ROOT / "benches" / "bq_ac.sp").read_text())
    for anchor in (BENCH_WRITE, BENCH_DC):
        if text.count(anchor) != 1:
            raise RunError(f"benches/bq_ac.sp: {anchor!r} is not there once")
    title, rest = text.split("\n", 1)
    rest = rest.replace(BENCH_WRITE, f"wrdata {data} i(voutf) i(vouts)")
    if supply:
        rest = rest.replace(BENCH_DC, BENCH_DC + '\nlet supply = -i(vdd)\necho "supply_both = $&supply"')
    if current != NOMINAL:
        scale = current / NOMINAL
        lines = []
        for line in rest.splitlines():
            if re.match(r"\s*(iin[fs] |alter iin|let dc_|foreach start )", line):
                line = re.sub(r"(?<![\w.])(\d+(?:\.\d*)?)u\b",
                              lambda match: f"{float(match.group(1)) * scale:.6g}u", line)
            lines.append(re.sub(r" tuning_source$", " tuning_set", line))
        rest = tuning_set(current) + "\n" + "\n".join(lines) + "\n"
    return title + "\n" + "\n".join(f".include {path}" for path in includes) + "\n" + rest


def run_transistors(env):
    workdir = env["workdir"]
    try:
        includes = [env["header"], env["netlist"], *(ROOT / path for path in SECTION_FILES)]
        text = section_ac_deck(includes, "transistor_ac.txt", supply=True)
        run_deck(workdir, "transistor_ac", text, ["transistor_ac.txt"])
    except RunError:
        log = (workdir / "transistor_ac.log").read_text() if (workdir / "transistor_ac.log").exists() else ""
        if "no start gave the ac its DC operating point" in log:
            raise RunError("transistor_ac: no start gave the ac its DC operating point") from None
        raise
    found = re.search(r"^supply_both = (\S+)", (workdir / "transistor_ac.log").read_text(), re.M)
    if not found:
        raise RunError("transistor_ac: no supply current printed")
    return read_complex(workdir / "transistor_ac.txt", 2), float(found.group(1))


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

    # the transistor section, two at a time on one supply
    (freq_t, (fast_t, slow_t)), supply_both = run_transistors(env)
    params = section_params(fit, supply_both / 2)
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

    responses = {"fast": ((freq_m, fast_m), (freq_t, fast_t)), "slow": ((freq_m, slow_m), (freq_t, slow_t))}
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
    print(f"idd_section_ua = {supply_both / 2 * 1e6:.2f}")
    print(f"idd_ratio = {params['idd_ratio']:.3f}")
    for integrator in INTEGRATORS:
        print_network(fit["networks"][integrator], f"_{integrator}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, OSError, ValueError, KeyError, np.linalg.LinAlgError) as error:
        print(f"bq_model: {error}", file=sys.stderr)
        sys.exit(1)
