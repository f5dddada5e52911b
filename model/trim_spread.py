#!/usr/bin/env python3
# SADIE ones-density error before and after trim, one mismatch sample

import importlib.util
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sadie import trim  # noqa: E402
from sadie.density import REFERENCE  # noqa: E402

MID_CODE = 16
STEP = 0.005
CURRENTS = [-250e-9, 0.0, 250e-9]
CYCLES = 4096
VWES = 1.0


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "model" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


fit = load("fit")
agreement = load("agreement")


def set_code(folder, code):
    fit.CODE_FILE[0] = folder / f"trim_code_{code}.spice"
    fit.CODE_FILE[0].write_text(f".param trim_code={code}\n")


def reference_at(folder, header, netlist, code):
    set_code(folder, code)
    source, sink = fit.fit_reference(folder, header, netlist, VWES)
    print(f"code {code}: source {1e9 * source:.3f} nA, sink {1e9 * sink:.3f} nA", flush=True)
    return source, sink


def density_error(folder, params, current):
    """Worst ones-density error of the model at one current, % of full scale"""
    agreement.CYCLES = CYCLES
    ones = agreement.model_density(folder, params, current)
    ideal = 0.5 * (1 + current / REFERENCE)
    return 100.0 * (ones / CYCLES - ideal)


def main():
    try:
        folder, header, netlist = fit.environment()

        # integrator and reference at mid code
        set_code(folder, MID_CODE)
        c_int, i_zero, g_leak = fit.fit_integrator(folder, header, netlist, VWES)
        table = {MID_CODE: reference_at(folder, header, netlist, MID_CODE)}

        # own code as make trim chooses it, searched outwards from the mid-code estimate
        mean = sum(table[MID_CODE]) / 2
        guess = min(31, max(0, MID_CODE + round((REFERENCE / mean - 1) / STEP)))
        for code in range(max(0, guess - 1), min(31, guess + 1) + 1):
            if code not in table:
                table[code] = reference_at(folder, header, netlist, code)
        own = trim.choose(table)
        while own in (min(table), max(table)) and 0 < own < 31:
            code = own - 1 if own == min(table) else own + 1
            table[code] = reference_at(folder, header, netlist, code)
            own = trim.choose(table)

        # model at both codes
        record = {"own_code": own}
        for label, code in (("mid", MID_CODE), ("own", own)):
            source, sink = table[code]
            params = {"i_src": source, "i_snk": sink, "i_os": fit.offset_current(i_zero, source, sink),
                      "c_int": c_int, "g_leak": g_leak, "v_cmp": 0.0}
            errors = [density_error(folder, params, current) for current in CURRENTS]
            record[label] = {"code": code, "params": params, "errors_pct": errors,
                             "gain_pct": trim.drift_pct(source, sink)}
    except (fit.FitError, agreement.BenchError, OSError) as error:
        print(f"trim spread failed: {error}", file=sys.stderr, flush=True)
        return 1

    (folder / "trim_spread.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"own_code = {own}")
    for label in ("mid", "own"):
        print(f"gain_{label}_pct = {record[label]['gain_pct']:.4f}")
        print(f"error_{label}_pct = {max(abs(e) for e in record[label]['errors_pct']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
