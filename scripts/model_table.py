"""Table of the model's fitted parameters at each corner, from a sign-off run's model folders.

    python3 scripts/model_table.py build/signoff/tavsqrtfilter --run NAME
"""

import argparse
import json
import pathlib
import sys

CORNERS = ["tt", "ss_cold", "ff_hot", "ff_cold", "ss_hot"]

# parameter, scale, unit, meaning
ROWS = [
    ("beta", 1e6, "uA/V2", "MF beta"),
    ("vth", 1e3, "mV", "MF threshold"),
    ("nslope", 1, "", "MF weak-inversion slope factor"),
    ("kslope", 1, "", "chain slope exponent"),
    ("k_exp", 1, "", "its exponent on I0 Iout"),
    ("ioff_ratio", 1, "", "offset current over I0"),
    ("iped_ratio", 1, "", "dark pedestal over I0"),
    ("ixs_ratio", 1, "", "standing x current over I0"),
    ("qmax", 1e6, "uA", "divider ceiling"),
    ("f0_ff", 1e-6, "MHz", "input-path lag, corner"),
    ("q_ff", 1, "", "input-path lag, Q"),
    ("f0_fb", 1e-6, "MHz", "feedback-path lag, corner"),
    ("q_fb", 1, "", "feedback-path lag, Q"),
    ("lag_exp", 1, "", "lag corner exponent on I0 Iout"),
    ("cint", 1e12, "pF", "integrating capacitor"),
    ("rlead", 1e-3, "kohm", "lead resistor"),
    ("cpar", 1e12, "pF", "other capacitance on vcap"),
    ("cbank", 1e12, "pF", "slow-range bank"),
    ("rbank", 1e-3, "kohm", "bank resistor and switch"),
    ("betain", 1e6, "uA/V2", "input diode beta"),
    ("vthin", 1e3, "mV", "input diode threshold"),
    ("cin", 1e12, "pF", "input node capacitance"),
    ("beta0", 1e6, "uA/V2", "I0 diode beta"),
    ("vth0", 1e3, "mV", "I0 diode threshold"),
    ("idd_ratio", 1, "", "supply current over I0"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="the sign-off run folder")
    parser.add_argument("--run-name", dest="name", help="the run's name, printed under the table")
    args = parser.parse_args(argv)
    fits = {}
    try:
        for corner in CORNERS:
            path = pathlib.Path(args.run) / "spec" / "model" / corner / "model_params.json"
            fits[corner] = json.loads(path.read_text())
        lines = [".. list-table::", "   :header-rows: 1", ""]
        lines += ["   * - Parameter", "     - Meaning", "     - Unit"] + [f"     - {corner}" for corner in CORNERS]
        for name, scale, unit, meaning in ROWS:
            lines += [f"   * - ``{name}``", f"     - {meaning}", f"     - {unit}" if unit else "     -"]
            lines += [f"     - {fits[corner][name] * scale:.4g}" for corner in CORNERS]
    except (OSError, ValueError, KeyError) as error:
        print(f"model_table: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if args.name:
        print(f"\nRun: {args.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
