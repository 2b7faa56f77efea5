"""Fit the tavsqrtfilter model at one corner from block runs, then compare its cutoff with the transistors'."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
CURRENTS = (2e-6, 4e-6, 8e-6)
NOMINAL = 4e-6
# the bench's photodiode capacitor, in parallel with the input node
PHOTODIODE = 1e-12
BOLTZMANN_OVER_Q = 8.617333e-5
TRANSISTOR_FILES = ("cells/sqdiv.spice", "cells/tavsqrtfilter.spice", "cells/gm_core_load.spice",
                    "benches/fixture.spice")


class RunError(Exception):
    pass


def spice_number(value):
    return f"{value:.6g}"


def run_deck(workdir, name, text, outputs):
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    for output in outputs:
        (workdir / output).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RunError(f"{name}: ngspice exit {result.returncode}")
    for line in log.splitlines():
        if re.match(r"\s*(Error|Fatal)", line, re.I) or "failed!" in line or "singular matrix" in line:
            raise RunError(f"{name}: {line.strip()}")
    for output in outputs:
        path = workdir / output
        if not path.exists() or path.stat().st_size == 0:
            raise RunError(f"{name}: no {output}")


def read_complex(path, count):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * count:
        raise RunError(f"{path.name}: {data.shape[1]} columns, expected {3 * count}")
    return data[:, 0], [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def read_op(path):
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def model_card(params, corner, source, module="tavsqrtfilter", script="model/fit.py"):
    """The .model card of a fit, four to a line: the fitted values, then the source's fixed ones."""
    fixed = {name: float(value) for name, value in
             re.findall(r"parameter real (\w+) = ([-+\d.eE]+)", source) if name not in params}
    lines = [f"* {module} model card at {corner}, written by {script} from block runs; not hand-edited",
             f".model {module}_model {module}"]
    for group in (params, fixed):
        names = list(group)
        for start in range(0, len(names), 4):
            lines.append("+ " + " ".join(f"{name}={group[name]:.6g}" for name in names[start:start + 4]))
    return "\n".join(lines) + "\n"


# model equations, as in tavsqrtfilter.va

def overdrive(v, n):
    v = np.asarray(v, dtype=float)
    return np.where(v / n > 40, v, n * np.log1p(np.exp(np.minimum(v / n, 40))))


def square_law(v, beta, vth, n):
    return 0.5 * beta * overdrive(v - vth, n) ** 2


def square_law_fit(v, i, low, high):
    keep = (i >= low) & (i <= high)
    slope, intercept = np.polyfit(v[keep], np.sqrt(i[keep]), 1)
    return 2 * slope**2, -intercept / slope


# fits

def second_order(s, f0, q):
    w0 = 2 * np.pi * f0
    return 1 / (1 + s / (q * w0) + (s / w0) ** 2)


def lag_fit(freq, data, weight, fmin, fmax):
    """data ~ gain / (1 + s/(Q w0) + s^2/w0^2), gain real, least squares in the band."""
    keep = (freq >= fmin) & (freq <= fmax)
    s = 2j * np.pi * freq[keep]
    target, w = data[keep], weight[keep]
    f0_grid = np.geomspace(0.3e6, 100e6, 121)
    q_grid = np.geomspace(0.2, 5, 81)
    for _ in range(4):
        f0, q = np.meshgrid(f0_grid, q_grid, indexing="ij")
        shape = second_order(s[None, None, :], f0[..., None], q[..., None])
        gain = np.real(np.sum(np.conj(shape) * target * w, axis=-1)) / np.sum(abs(shape) ** 2 * w, axis=-1)
        error = np.sum(w * abs(target - gain[..., None] * shape) ** 2, axis=-1)
        a, b = np.unravel_index(np.argmin(error), error.shape)
        best = (gain[a, b], f0_grid[a], q_grid[b])
        f0_grid = np.geomspace(f0_grid[max(a - 2, 0)], f0_grid[min(a + 2, len(f0_grid) - 1)], 41)
        q_grid = np.geomspace(q_grid[max(b - 2, 0)], q_grid[min(b + 2, len(q_grid) - 1)], 41)
    rms = np.sqrt(error[a, b] / np.sum(w * abs(target) ** 2))
    return best + (rms,)


def least_squares(columns, target):
    """Real coefficients of complex columns that best give target."""
    matrix = np.stack(columns, axis=1)
    real = np.concatenate([matrix.real, matrix.imag])
    rhs = np.concatenate([target.real, target.imag])
    coef, *_ = np.linalg.lstsq(real, rhs, rcond=None)
    return coef


def capacitances(columns, target):
    """Least squares with every capacitance at zero or above. With short leads zm and the plate move together,
    so their split is ill-posed and may come out negative: such a column is dropped and the rest refitted."""
    keep = list(range(len(columns)))
    while True:
        coef = least_squares([columns[k] for k in keep], target)
        if coef.min() >= 0 or len(keep) == 1:
            values = np.zeros(len(columns))
            values[keep] = coef
            return values
        del keep[int(np.argmin(coef))]


def network_fit(freq, fast, slow):
    """The state network driven at zp: cpar there, the outer lead to zm (cmid), the lead to the plate (cint),
    and the bank behind the range switch on zm. fast and slow hold the admittance y and the transfers zm, zc, bank."""
    s = 2j * np.pi * freq
    cpar, cmid, cint = capacitances([s, s * fast["zm"], s * fast["zc"]], fast["y"])
    (tau_lead,) = least_squares([s * fast["zc"]], fast["zm"] - fast["zc"])
    (router,) = least_squares([s * (cmid * fast["zm"] + cint * fast["zc"])], 1 - fast["zm"])
    into_bank = slow["y"] - s * (cpar + cmid * slow["zm"] + cint * slow["zc"])
    (cbank,) = least_squares([s * slow["bank"]], into_bank)
    (tau_bank,) = least_squares([s * slow["bank"]], slow["zm"] - slow["bank"])
    model = s * (cpar + cmid * fast["zm"] + cint * fast["zc"])
    rms = float(np.sqrt(np.sum(abs(fast["y"] - model) ** 2) / np.sum(abs(fast["y"]) ** 2)))
    return dict(cpar=cpar, cmid=cmid, cint=cint, router=router, rlead=tau_lead / cint,
                cbank=cbank, rbank=tau_bank / cbank, rms=rms)


def cutoff(freq, gain):
    gain = abs(gain)
    level = 0.70711 * gain[0]
    below = np.nonzero(gain < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise RunError("no -3 dB point")
    i = below[0]
    x0, x1 = np.log(freq[i - 1]), np.log(freq[i])
    return float(np.exp(x0 + (level - gain[i - 1]) * (x1 - x0) / (gain[i] - gain[i - 1])))


def corner_environment():
    """What the bench gives a command at one corner."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return dict(workdir=Path(os.environ["SIGNOFF_DIR"]), header=header, netlist=netlist,
                vdd=float(os.environ["SIGNOFF_VDD"]), temp=float(os.environ["SIGNOFF_TEMP"]),
                corner=os.environ["SIGNOFF_CORNER"],
                subst={"header": header, "netlist": netlist, "root": str(ROOT)})


def fit_blocks(env, instances=None):
    """The model's parameters from block runs; instances adds integrators with their own C and leads,
    whose state networks are fitted at the nominal operating point."""
    workdir, subst, vdd = env["workdir"], env["subst"], env["vdd"]
    instances = instances or {}

    # open loop at three currents, vcap held
    loops = {}
    for current in CURRENTS:
        tag = f"{current * 1e6:g}u"
        text = Template((DECKS / "openloop.sp").read_text()).substitute(subst, current=spice_number(current))
        run_deck(workdir, f"openloop_{tag}", text, ["openloop_ac.txt", "op.txt"])
        (workdir / "openloop_ac.txt").replace(workdir / f"openloop_ac_{tag}.txt")
        (workdir / "op.txt").replace(workdir / f"op_{tag}.txt")
        freq, (vin, int_a, gm_a, int_b, gm_b) = read_complex(workdir / f"openloop_ac_{tag}.txt", 5)
        loops[current] = dict(freq=freq, vin=vin, ic_ff=-(int_a + gm_a), y_total=int_b + gm_b,
                              op=read_op(workdir / f"op_{tag}.txt"))

    # MF, input diode and the state network at each operating point, the added instances at the nominal one
    network, probes, networks = [], [], []
    points = [(f"{k}", current, "") for k, current in enumerate(CURRENTS)]
    points += [(name, NOMINAL, " ".join(f"{key}={value:g}" for key, value in sizes.items()))
               for name, sizes in instances.items()]
    for name, current, sizes in points:
        vcap = loops[current]["op"]["v(vca)"]
        for rng, level in (("f", "lo"), ("s", "hi")):
            node = f"{rng}{name}"
            network += [f"vz{node} z{node} 0 dc {vcap:.6f} ac 1",
                        f"vout{node} out{node} 0 0.9",
                        f"iin{node} in{node} 0 {spice_number(current)}",
                        f"x{node} in{node} zz{node} out{node} nin{node} z{node} zz{node} 0 "
                        f"s1z s1x s2z s2x zn {level} vdd 0 nb pb pd hold{node} nin{node} 0 0 waking{node} integrator {sizes}".rstrip()]
            probes += [f"i(vz{node})", f"v(x{node}.zm)", f"v(x{node}.zc)", f"v(x{node}.p3c)"]
            networks.append((name, rng))
    text = Template((DECKS / "blocks.sp").read_text()).substitute(subst, network="\n".join(network),
                                                                   probes=" ".join(probes))
    run_deck(workdir, "blocks", text, ["mf_iv.txt", "in_iv.txt", "in_ac.txt", "net_ac.txt"])

    # MF square law over the working range, and its weak-inversion slope two to three decades down
    mf = np.loadtxt(workdir / "mf_iv.txt", ndmin=2)
    mf = mf[np.argsort(mf[:, 0])]
    v_mf, i_mf = mf[:, 0], np.abs(mf[:, 1])
    beta, vth = square_law_fit(v_mf, i_mf, 2.5e-6, 12e-6)
    thermal = BOLTZMANN_OVER_Q * (273.15 + env["temp"])
    weak = (i_mf >= NOMINAL / 1000) & (i_mf <= NOMINAL / 100)
    if np.count_nonzero(weak) < 5:
        raise RunError("mf_iv.txt: too few points in weak inversion")
    nslope = 1 / (np.polyfit(v_mf[weak], np.log(i_mf[weak]), 1)[0] * thermal)
    smooth = 2 * nslope * thermal

    # divider ceiling: q no longer grows once the input mirror leaves saturation
    start, stop = NOMINAL / 4, 10 * NOMINAL
    text = Template((DECKS / "divider.sp").read_text()).substitute(
        subst, current=spice_number(NOMINAL), start=spice_number(start), stop=spice_number(stop),
        step=spice_number(NOMINAL / 8))
    run_deck(workdir, "divider", text, ["divider_dc.txt"])
    divider = np.loadtxt(workdir / "divider_dc.txt", ndmin=2)
    q_divider = np.abs(divider[:, 1])
    qmax = float(q_divider.max())
    tail = q_divider[len(q_divider) * 9 // 10:]
    if tail.max() > 1.05 * tail.min():
        raise RunError("divider_dc.txt: q has not levelled off within the sweep")

    # input diode: law through the nominal point, gm and capacitance from ac
    diode = np.loadtxt(workdir / "in_iv.txt", ndmin=2)
    i_in, v_in = diode[:, 0], vdd - diode[:, 1]
    freq_in, (v_in_ac,) = read_complex(workdir / "in_ac.txt", 1)
    y_in = -1 / v_in_ac
    gm_in = y_in[0].real
    vsg = float(np.interp(NOMINAL, i_in, v_in))
    beta_in = gm_in**2 / (2 * NOMINAL)
    vth_in = vsg - np.sqrt(2 * NOMINAL / beta_in)
    c_in = float(np.median((y_in.imag / (2 * np.pi * freq_in))[freq_in < 1e6]))

    # state networks: admittance at zp, and how zm, the plate and the bank follow it
    freq_net, columns = read_complex(workdir / "net_ac.txt", len(probes))
    responses = {}
    for k, (name, rng) in enumerate(networks):
        y, zm, zc, bank = columns[4 * k:4 * k + 4]
        responses.setdefault(name, {})[rng] = dict(y=-y, zm=zm, zc=zc, bank=bank)
    fits = {name: network_fit(freq_net, responses[name]["f"], responses[name]["s"]) for name in responses}
    nominal_network = fits[f"{CURRENTS.index(NOMINAL)}"]

    # chain lags at each current, weighted to the band around the cutoff
    lags = {}
    for k, current in enumerate(CURRENTS):
        loop = loops[current]
        fast = responses[f"{k}"]["f"]
        freq = loop["freq"]
        if not np.allclose(freq, freq_net):
            raise RunError("openloop and blocks ac on different frequencies")
        gm_here = -1 / loop["vin"][0].real
        forward = loop["ic_ff"] / (-loop["vin"] * gm_here)
        # the copies read zm, behind the outer lead
        feedback = (loop["y_total"] - fast["y"]) / fast["zm"]
        vcap = loop["op"]["v(vca)"]
        g_mf = float(np.interp(vcap, v_mf, np.gradient(i_mf, v_mf)))
        closed = gm_here / (gm_here + 2j * np.pi * freq * (c_in + PHOTODIODE)) * forward * g_mf * fast["zc"] \
            / loop["y_total"]
        fc_blocks = cutoff(freq, closed)
        band = (fc_blocks / 3, 2 * fc_blocks)
        ff = lag_fit(freq, forward, 1 / abs(forward) ** 2, *band)
        fb = lag_fit(freq, feedback, abs(fast["zm"]) ** 2 / abs(loop["y_total"]) ** 2, *band)
        i0 = loop["op"]["i(vi0a)"]
        i_out = abs(loop["op"]["i(vouta)"])
        i_core = float(square_law(vcap, beta, vth, smooth))
        lags[current] = dict(ff=ff, fb=fb, i0=i0, i_out=i_out, i_core=i_core, vcap=vcap,
                             i_in=current, x_standing=loop["op"]["x_standing"],
                             v_i0=loop["op"]["v(i0pa)"], idd=abs(loop["op"]["i(vdda)"]),
                             fc_blocks=fc_blocks)

    nominal = lags[NOMINAL]
    i0 = nominal["i0"]
    # the return takes back Ioff; the pedestal is what the output keeps in the dark
    ioff_ratio = (nominal["i_core"] - nominal["i_out"]) / i0
    iped_ratio = max(nominal["i_out"] - NOMINAL, 0) / i0
    ixs_ratio = nominal["x_standing"] / i0
    i_core_model = NOMINAL + (ioff_ratio + iped_ratio) * i0

    # chain slope: the loop's admittance is k sqrt(I0/Im) gm(Im), at each current
    def model_gm(current):
        v = vth + np.sqrt(2 * current / beta)
        for _ in range(20):
            v -= (float(square_law(v, beta, vth, smooth)) - current) / (beta * float(overdrive(v - vth, smooth)))
        return beta * float(overdrive(v - vth, smooth)) / (1 + np.exp(-(v - vth) / smooth))

    for current in CURRENTS:
        lag = lags[current]
        lag["i_model"] = current + (ioff_ratio + iped_ratio) * lag["i0"]
        x_input = lag["i_model"] + ixs_ratio * lag["i0"]
        lag["k"] = lag["fb"][0] / (np.sqrt(lag["i0"] / x_input) * model_gm(lag["i_model"]))
    kslope = nominal["k"]
    k_forward = nominal["ff"][0] / np.sqrt(i0 / (nominal["i_core"] + nominal["x_standing"]))

    # how the lags follow I0 and Iout
    product = np.log([lags[c]["i0"] * lags[c]["i_model"] for c in CURRENTS])
    k_exp = float(np.polyfit(product, np.log([lags[c]["k"] for c in CURRENTS]), 1)[0])
    slope_ff = np.polyfit(product, np.log([lags[c]["ff"][1] for c in CURRENTS]), 1)[0]
    slope_fb = np.polyfit(product, np.log([lags[c]["fb"][1] for c in CURRENTS]), 1)[0]
    lag_exp = float((slope_ff + slope_fb) / 2)

    # tuning input diode
    beta0, vth0 = square_law_fit(np.array([lags[c]["v_i0"] for c in CURRENTS]),
                                 np.array([lags[c]["i0"] for c in CURRENTS]), 0, 1)

    params = dict(
        beta=beta, vth=vth, nslope=nslope,
        beta0=beta0, vth0=vth0,
        betain=beta_in, vthin=vth_in, cin=c_in,
        kslope=kslope, k_exp=k_exp, ioff_ratio=ioff_ratio, iped_ratio=iped_ratio, ixs_ratio=ixs_ratio,
        qmax=qmax,
        f0_ff=nominal["ff"][1], q_ff=nominal["ff"][2],
        f0_fb=nominal["fb"][1], q_fb=nominal["fb"][2],
        lag_exp=lag_exp, iref0=i0, irefm=i_core_model,
        **{name: nominal_network[name] for name in NETWORK},
        idd_ratio=(nominal["idd"] - NOMINAL) / i0,
    )
    return dict(params=params, lags=lags, k_forward=k_forward, networks={name: fits[name] for name in instances},
                network=nominal_network)


# state network parameters, in the model's names
NETWORK = ("cpar", "router", "cmid", "rlead", "cint", "rbank", "cbank")


def compile_model(workdir, name):
    osdi = workdir / f"{name}.osdi"
    osdi.unlink(missing_ok=True)
    compiled = subprocess.run(["openvaf", str(ROOT / "model" / f"{name}.va"), "-o", str(osdi)],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not osdi.exists():
        raise RunError("openvaf: " + (compiled.stdout + compiled.stderr).strip()[-300:])
    return osdi


def bench_deck(bench, header, netlist, files, data, write):
    """A transistor bench with the corner's header and cells in place of its own includes,
    and its raw file written as text."""
    text = re.sub(r"(?m)^\.include .*\n", "", (ROOT / "benches" / bench).read_text())
    includes = [f".include {header}", f".include {netlist}"]
    includes += [f".include {ROOT / path}" for path in files]
    title, rest = text.split("\n", 1)
    if write not in rest:
        raise RunError(f"benches/{bench}: no line {write!r}")
    vectors = write.split(None, 2)[2]
    return title + "\n" + "\n".join(includes) + "\n" + rest.replace(write, f"wrdata {data} {vectors}")


def main():
    env = corner_environment()
    workdir = env["workdir"]
    fit = fit_blocks(env)
    params, lags, network = fit["params"], fit["lags"], fit["network"]
    (workdir / "model_params.json").write_text(json.dumps(params, indent=1))
    source = (ROOT / "model" / "tavsqrtfilter.va").read_text()
    (workdir / "model_params.spice").write_text(model_card(params, env["corner"], source))

    # compile, then the model and the transistors on the same bench
    osdi = compile_model(workdir, "tavsqrtfilter")
    text = Template((DECKS / "model_ac.sp").read_text()).substitute(
        env["subst"], params=str(workdir / "model_params.spice"), osdi=str(osdi), current=spice_number(NOMINAL),
        model="tavsqrtfilter_model")
    run_deck(workdir, "model_ac", text, ["model_ac.txt"])
    freq_m, (fast_m, slow_m) = read_complex(workdir / "model_ac.txt", 2)

    bench = bench_deck("ac.sp", env["header"], env["netlist"], TRANSISTOR_FILES, "transistor_ac.txt",
                       "write ac.raw i(voutf) i(vouts)")
    run_deck(workdir, "transistor_ac", bench, ["transistor_ac.txt"])
    freq_t, (fast_t, slow_t) = read_complex(workdir / "transistor_ac.txt", 2)

    fc = {"fast": (cutoff(freq_m, fast_m), cutoff(freq_t, fast_t)),
          "slow": (cutoff(freq_m, slow_m), cutoff(freq_t, slow_t))}
    for name, (model, transistor) in fc.items():
        print(f"fc_err_{name}_pct = {100 * abs(model / transistor - 1):.3f}")
        print(f"fc_model_{name}_khz = {model / 1e3:.2f}")
        print(f"fc_transistor_{name}_khz = {transistor / 1e3:.2f}")
    print(f"beta_ua_per_v2 = {params['beta'] * 1e6:.2f}")
    print(f"vth_mv = {params['vth'] * 1e3:.1f}")
    print(f"nslope = {params['nslope']:.3f}")
    print(f"qmax_ua = {params['qmax'] * 1e6:.2f}")
    print(f"kslope = {params['kslope']:.4f}")
    print(f"k_exp = {params['k_exp']:.4f}")
    print(f"k_forward = {fit['k_forward']:.4f}")
    print(f"ioff_ratio = {params['ioff_ratio']:.4f}")
    print(f"iped_ratio = {params['iped_ratio']:.4f}")
    print(f"ixs_ratio = {params['ixs_ratio']:.4f}")
    print(f"lag_ff_mhz = {params['f0_ff'] / 1e6:.3f}")
    print(f"lag_ff_q = {params['q_ff']:.3f}")
    print(f"lag_fb_mhz = {params['f0_fb'] / 1e6:.3f}")
    print(f"lag_fb_q = {params['q_fb']:.3f}")
    # a second-order section delays by 1/(Q w0) well below its corner
    for path in ("ff", "fb"):
        print(f"lag_{path}_ns = {1e9 / (2 * np.pi * params['f0_' + path] * params['q_' + path]):.1f}")
    print(f"lag_exp = {params['lag_exp']:.3f}")
    for current in CURRENTS:
        tag = f"{current * 1e6:g}u"
        print(f"fc_blocks_khz_{tag} = {lags[current]['fc_blocks'] / 1e3:.2f}")
        print(f"lag_fb_mhz_{tag} = {lags[current]['fb'][1] / 1e6:.3f}")
        print(f"lag_ff_mhz_{tag} = {lags[current]['ff'][1] / 1e6:.3f}")
        print(f"lag_fit_rms_{tag} = {max(lags[current]['ff'][3], lags[current]['fb'][3]):.4f}")
        print(f"kslope_{tag} = {lags[current]['k']:.4f}")
    print_network(network)


def print_network(network, suffix=""):
    print(f"cint{suffix}_pf = {network['cint'] * 1e12:.3f}")
    print(f"cpar{suffix}_pf = {network['cpar'] * 1e12:.3f}")
    print(f"cmid{suffix}_pf = {network['cmid'] * 1e12:.3f}")
    print(f"rlead{suffix}_kohm = {network['rlead'] / 1e3:.3f}")
    print(f"router{suffix}_kohm = {network['router'] / 1e3:.3f}")
    print(f"cbank{suffix}_pf = {network['cbank'] * 1e12:.3f}")
    print(f"rbank{suffix}_kohm = {network['rbank'] / 1e3:.3f}")
    print(f"network_fit_rms{suffix} = {network['rms']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, OSError, ValueError, KeyError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
