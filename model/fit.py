#!/usr/bin/env python3
# SADIE model fit

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sadie import raw, spiceinit, trim  # noqa: E402
from sadie.density import MeasureError  # noqa: E402

TRIM_CODE = ROOT / "benches" / "trim_code.spice"
CODE_FILE = [TRIM_CODE]
NGSPICE_SECONDS = 900
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")

# reference run, bit held at each level from the source on
# The pair's swap state sits on dynamic nodes that a DC operating point leaves floating, so the
# levels are held in a transient, where each falling edge of bit toggles the state, and both
# states are averaged.
LEVEL_US = 10.0
LEVELS = 5
SETTLED_US = 5.0

# core run segments: zero input, known current, zero input 0.2 V higher
# Each segment is four bit periods long, so that both swap states count equally. The two periods
# after the known current ends are left out, because the amplifier's recovery from the step
# shifts the first of them by about 2 fC.
KNOWN_NA = 100.0
KNOWN_FROM_US = 110.0
KNOWN_TO_US = 190.0
SEGMENTS_US = ((30.0, 110.0), (110.0, 190.0), (230.0, 310.0))
CORE_END_US = 310.0


class FitError(Exception):
    pass


def say(message):
    print(message, flush=True)


def figures(text):
    """Every "name = number" line of a log, the last value of each name

    A measure line goes on with its window after the number.
    """
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def trim_code(text):
    match = re.search(r"^\.param\s+trim_code\s*=\s*(\d+)\s*$", text, flags=re.M)
    if not match:
        raise FitError("no trim_code in the committed trim file")
    code = int(match.group(1))
    if not 0 <= code <= 31:
        raise FitError(f"trim code {code} outside 0 to 31")
    return code


def reference(levels):
    """Source and sink currents from the settled level means, both swap states averaged

    levels holds the mean current into WE of each held level in order, source first. The first
    level is left out, because its swap state comes from the operating point.
    """
    if len(levels) < 5:
        raise FitError(f"{len(levels)} held levels, 5 needed")
    source = 0.5 * (levels[2] + levels[4])
    sink = -0.5 * (levels[1] + levels[3])
    if source <= 0 or sink <= 0:
        raise FitError(f"source {source:g} A and sink {sink:g} A must both be positive")
    return source, sink


def segment_records(time, v_int, known, windows):
    """Charge balance of each segment of the record

    Returns one row per (start, stop) window: change of v_int, length, integral of v_int and the
    known charge drawn from WE.
    """
    time = np.asarray(time, dtype=float)
    rows = []
    for start, stop in windows:
        if stop <= start or start < time[0] or stop > time[-1]:
            raise FitError(f"window {start:g} to {stop:g} s outside the record")
        inside = (time > start) & (time < stop)
        grid = np.concatenate(([start], time[inside], [stop]))
        v = np.interp(grid, time, v_int)
        i = np.interp(grid, time, known)
        rows.append((v[-1] - v[0], stop - start, np.trapezoid(v, grid), np.trapezoid(i, grid)))
    return np.array(rows)


def integrator(rows):
    """Capacitance, zero-input current and leakage from the segment records

    Each segment obeys c_int * dv = q_known + i_zero * T - g_leak * integral(v), which is linear in
    the three unknowns, solved by least squares (exactly for three segments).
    """
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4 or len(rows) < 3:
        raise FitError("at least three segment records are needed")
    change, length, area, charge = rows.T
    matrix = np.column_stack((change, -length, area))
    if np.linalg.matrix_rank(matrix) < 3:
        raise FitError("segments do not separate capacitance, offset and leakage")
    solution, _, _, _ = np.linalg.lstsq(matrix, charge, rcond=None)
    c_int, i_zero, g_leak = solution
    if not c_int > 0:
        raise FitError(f"fitted capacitance {c_int:g} F is not positive")
    return float(c_int), float(i_zero), float(g_leak)


def offset_current(i_zero, source, sink):
    """Model offset current from the drift at zero input, where the bit alternates

    An alternating bit leaves a mean reference of (source - sink) / 2 taken from the integrator,
    which the model adds from its own source and sink, so it is given back here.
    """
    return i_zero + 0.5 * (source - sink)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise FitError(f"{', '.join(missing)} not set; run under signoff as a command bench")
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name in names[1:]:
        if not Path(os.environ[name]).is_file():
            raise FitError(f"{name} names no file: {os.environ[name]}")
    return folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def preamble(title, header, netlist):
    return f"""* {title}
.include {header}
.include {netlist}
.include {ROOT}/benches/iref_source.spice
.include {CODE_FILE[0]}
"""


TRIM_INPUTS = """
* trim code as static levels
vt0 t0 0 {vdd_dig * (floor(trim_code) - 2 * floor(trim_code / 2))}
vt1 t1 0 {vdd_dig * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vt2 t2 0 {vdd_dig * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vt3 t3 0 {vdd_dig * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vt4 t4 0 {vdd_dig * floor(trim_code / 16)}
"""


def reference_deck(header, netlist, vwes):
    period = 2 * LEVEL_US
    windows = []
    for level in range(LEVELS):
        stop = (level + 1) * LEVEL_US
        windows.append(f"meas tran level_{level} avg i(vwe) from={stop - SETTLED_US - 0.1}u to={stop - 0.1}u")
    measures = "\n".join(windows)
    return preamble("SADIE fit: reference source and sink", header, netlist) + f"""
* supplies, powered up, converting
vsupply vdda 0 {{vdd}}
vbench vddb 0 {{vdd}}
vpd pd 0 0
vpdb pdb 0 {{vdd}}
vhold hold 0 0
vholdb holdb 0 {{vdd}}
{TRIM_INPUTS}
* WE and the integrator output held at VWES, so nothing flows through Cint or the hold switch
vset vwes 0 {vwes}
vwe we 0 {vwes}
vout out 0 {vwes}

* bit held at each level, source first; each falling edge toggles the swap state
vbit bit_drive 0 pulse({{vdd}} 0 {LEVEL_US}u 5n 5n {LEVEL_US}u {period}u)
vbitb bitb_drive 0 pulse(0 {{vdd}} {LEVEL_US}u 5n 5n {LEVEL_US}u {period}u)
rbit bit_drive bit 1k
rbitb bitb_drive bitb 1k

* bias, bench reference and core
xsource vdda vddb iref_pin iref_source
viref iref_pin iref 0
xbias vdda 0 pd pdb ib_ca ib_ctia ib_trim ib_ref sadie_bias
xload_ca ib_ca ib_ca 0 0 sky130_fd_pr__nfet_01v8 w=0.91 l=4 ad=0.2639 as=0.2639 pd=2.4 ps=2.4
xcore vdda 0 we vwes out iref t0 t1 t2 t3 t4 bit bitb hold holdb pd pdb ib_ctia ib_trim ib_ref starting sadie_core

.control
set num_threads=1
option method=gear
save i(vwe)
tran 10n {LEVELS * LEVEL_US}u 0 20n
{measures}
.endc
.end
"""


def core_deck(header, netlist, vwes):
    known = (f"pwl(0 0 {KNOWN_FROM_US}u 0 {KNOWN_FROM_US + 0.1}u {KNOWN_NA}n "
             f"{KNOWN_TO_US}u {KNOWN_NA}n {KNOWN_TO_US + 0.1}u 0)")
    return preamble("SADIE fit: integrator of the core alone", header, netlist) + f"""
* supplies, powered up
vsupply vdda 0 {{vdd}}
vbench vddb 0 {{vdd}}
vpd pd 0 0
vpdb pdb 0 {{vdd}}
vset vwes 0 {vwes}
{TRIM_INPUTS}
* release hold at 5 us
vhold hold 0 pwl(0 {{vdd}} 5u {{vdd}} 5.005u 0)
vholdb holdb 0 pwl(0 0 5u 0 5.005u {{vdd}})

* alternate bit as at zero input, 50 ns after each 10 us edge
vbit bit_drive 0 pulse(0 {{vdd}} 10.05u 5n 5n 9.995u 20u)
vbitb bitb_drive 0 pulse({{vdd}} 0 10.05u 5n 5n 9.995u 20u)
rbit bit_drive bit 1k
rbitb bitb_drive bitb 1k

* bias currents and the bench reference
ictia vdda ib_ctia 250n
itrim vdda ib_trim 250n
iref_bias vdda ib_ref 250n
xsource vdda vddb iref iref_source

* known current drawn from WE through a meter
iknown we_known 0 {known}
vknown we we_known 0

xcore vdda 0 we vwes out iref t0 t1 t2 t3 t4 bit bitb hold holdb pd pdb ib_ctia ib_trim ib_ref starting sadie_core

.control
set num_threads=1
* Gear integration, because the trapezoidal rule drifts on the kit's MOS charge by more than
* the nanoampere resolution needed here.
option method=gear
save v(out) v(we) i(vknown)
tran 10n {CORE_END_US}u 0 20n
write fit_core.raw
.endc
.end
"""


def ngspice(folder, name, deck):
    path = folder / f"{name}.spice"
    path.write_text(deck)
    log = folder / f"{name}.log"
    say(f"running ngspice on {path.name}")
    spiceinit.write(folder)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=NGSPICE_SECONDS, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError as error:
        raise FitError("ngspice not found") from error
    except subprocess.TimeoutExpired as error:
        raise FitError(f"{path.name} ran over {NGSPICE_SECONDS} s") from error
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0 or re.search(r"^\s*error", text, flags=re.M | re.I):
        raise FitError(f"{path.name} failed, see {log}")
    return text


def fit_reference(folder, header, netlist, vwes):
    text = ngspice(folder, "fit_reference", reference_deck(header, netlist, vwes))
    values = figures(text)
    names = [f"level_{level}" for level in range(LEVELS)]
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"measures missing from fit_reference.log: {', '.join(missing)}")
    return reference([values[name] for name in names])


def fit_integrator(folder, header, netlist, vwes):
    ngspice(folder, "fit_core", core_deck(header, netlist, vwes))
    try:
        traces = raw.read(folder / "fit_core.raw", ["time", "v(out)", "v(we)", "i(vknown)"])
    except raw.RawError as error:
        raise FitError(str(error)) from error
    windows = [(1e-6 * start, 1e-6 * stop) for start, stop in SEGMENTS_US]
    rows = segment_records(traces["time"], traces["v(out)"] - traces["v(we)"], traces["i(vknown)"], windows)
    return integrator(rows)


def main():
    parser = argparse.ArgumentParser(description="Fit the real-number model from block simulations")
    parser.add_argument("--params", required=True, help="JSON file to write")
    parser.add_argument("--potential", type=float, default=0.0,
                        help="cell potential E in V; VWES is 1.0 V + E/2 as in the benches")
    parser.add_argument("--code", type=int, help="trim code in place of the committed one")
    args = parser.parse_args()
    vwes = 1.0 + args.potential / 2

    try:
        folder, header, netlist = environment()
        if args.code is not None:
            CODE_FILE[0] = folder / "trim_code_set.spice"
            CODE_FILE[0].write_text(f".param trim_code={args.code}\n")
        code = trim_code(CODE_FILE[0].read_text())
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        say(f"fitting at {corner}, trim code {code}, VWES {vwes:.3f} V")

        source, sink = fit_reference(folder, header, netlist, vwes)
        say(f"reference: source {1e9 * source:.3f} nA, sink {1e9 * sink:.3f} nA")

        c_int, i_zero, g_leak = fit_integrator(folder, header, netlist, vwes)
        i_os = offset_current(i_zero, source, sink)
        say(f"integrator: {1e12 * c_int:.3f} pF, drift at zero input {1e9 * i_zero:.4f} nA")
    except (FitError, MeasureError, OSError) as error:
        print(f"fit failed: {error}", file=sys.stderr, flush=True)
        return 1

    # v_cmp is not fitted: the comparator's offset moves only the first decisions, not the density
    params = {"i_src": source, "i_snk": sink, "i_os": i_os, "c_int": c_int, "g_leak": g_leak, "v_cmp": 0.0}
    Path(args.params).write_text(json.dumps(params, indent=2) + "\n")
    say(f"parameters written to {args.params}")

    print(f"ref_source_na = {1e9 * source:.4f}")
    print(f"ref_sink_na = {1e9 * sink:.4f}")
    print(f"offset_na = {1e9 * i_os:.4f}")
    print(f"cint_pf = {1e12 * c_int:.4f}")
    print(f"leak_ps = {1e12 * g_leak:.4g}")
    print(f"reference_drift_pct = {trim.drift_pct(source, sink):.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
