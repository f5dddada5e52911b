"""Dynamic range of the model over a 4096-cycle count"""

import argparse
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sadie import noise, spiceinit, trim  # noqa: E402
from sadie.density import MeasureError  # noqa: E402

CYCLES = noise.COUNT
FULL_SCALE = 500e-9
INPUTS = 16
REPEATS = 32
SEED = 1
KEYS = ("i_src", "i_snk", "i_os", "c_int", "g_leak", "v_cmp")


def run(command, folder, log, timeout, env=None):
    """Run a tool in a folder with its output in log; a failure or a time-out raises"""
    print(f"running {' '.join(str(part) for part in command)}", flush=True)
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                    timeout=timeout, env=env)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise MeasureError(f"{command[0]}: {error}") from error
    if result.returncode != 0:
        raise MeasureError(f"{command[0]} exited with {result.returncode}, see {log}")


def read_parameters(path):
    params = json.loads(Path(path).read_text())
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    values = {key: float(params[key]) for key in KEYS}
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasureError(f"{path}: a parameter is not finite")
    if min(values["i_src"], values["i_snk"], values["c_int"]) <= 0:
        raise MeasureError(f"{path}: i_src, i_snk and c_int must be positive")
    return values


def fitted_parameters(folder):
    """The model's parameters at this corner from model/fit.py, run in its own folder"""
    script = ROOT / "model" / "fit.py"
    if not script.exists():
        raise MeasureError(f"{script}: missing, so the model has no fitted parameters")
    fit_folder = folder / "fit"
    fit_folder.mkdir(exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(fit_folder))
    params = folder / "params.json"
    run([sys.executable, str(script), "--params", str(params)], ROOT, fit_folder / "fit.log", 3600, env)
    return read_parameters(params)


def noise_estimate(folder):
    """Figures of the noise deck run at this corner through the signoff header and netlist"""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    noise_folder = folder / "noise"
    noise_folder.mkdir(exist_ok=True)

    # the bench deck behind the corner's header and cells, with $ROOT resolved
    deck = (ROOT / "benches" / "noise.spice").read_text().splitlines()
    body = "\n".join(deck[1:]).replace("$ROOT", str(ROOT))
    text = f"{deck[0]}\n.include {header}\n.include {netlist}\n{body}\n"
    (noise_folder / "run.sp").write_text(text)
    spiceinit.write(noise_folder)
    run(["ngspice", "-b", "run.sp"], noise_folder, noise_folder / "run.log", 900)

    figures = noise.figures(noise_folder)
    (folder / "noise.json").write_text(json.dumps(figures, indent=1) + "\n")
    return figures


def compile_model(folder):
    vvp = folder.resolve() / "dr_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(vvp), "-s", "dr_tb",
         str(ROOT / "model" / "dr_tb.sv"), str(ROOT / "model" / "sadie_model.sv")],
        folder, folder / "iverilog.log", 300)
    return vvp


def conversions(vvp, folder, name, params, i_noise, i_low, i_high, inputs, repeats, seed):
    """Input current and ones count of each conversion of one Icarus run"""
    args = {**params, "i_noise": i_noise, "i_low": i_low, "i_high": i_high, "seed": seed,
            "cycles": CYCLES, "inputs": inputs, "repeats": repeats}
    plusargs = [f"+{key}={value:.12g}" if isinstance(value, float) else f"+{key}={value}"
                for key, value in args.items()]
    log = folder / f"{name}.log"
    run(["vvp", "-n", str(vvp.resolve()), *plusargs], folder, log, 1800)

    rows = [line.split() for line in log.read_text().splitlines() if line.startswith("conversion ")]
    if len(rows) != inputs * repeats:
        raise MeasureError(f"{log}: {len(rows)} conversions, {inputs * repeats} expected")
    current = np.array([float(row[3]) for row in rows])
    ones = np.array([int(row[4]) for row in rows])
    return current, ones


def counted_current(ones, params):
    """Input current that a count stands for, with the fitted references and offset removed"""
    span = params["i_src"] + params["i_snk"]
    return ones / CYCLES * span - params["i_snk"] - params["i_os"]


def floor_record(vvp, folder, name, params, i_noise):
    """Offset, rms error about it, and noise spread of the counted current near zero

    The inputs are spread evenly over one count step about zero, so that the quantization error
    is sampled across its range. The mean error is a constant offset (about half a count, since
    the first period after hold runs on the sink) and is left out of the rms error.
    """
    step = (params["i_src"] + params["i_snk"]) / CYCLES
    edge = step * (INPUTS - 1) / (2 * INPUTS)
    current, ones = conversions(vvp, folder, name, params, i_noise, -edge, edge, INPUTS, REPEATS, SEED)
    error = counted_current(ones, params) - current
    offset = float(np.mean(error))
    rms = math.sqrt(np.mean((error - offset) ** 2))
    spread = math.sqrt(np.mean([np.var(error[current == value]) for value in np.unique(current)]))
    return offset, rms, spread


def dynamic_range(rms):
    return 20 * math.log10(FULL_SCALE / rms)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="parameter file to use in place of running model/fit.py")
    parser.add_argument("--noise", help="noise figures (JSON) to use in place of running the noise deck")
    args = parser.parse_args(argv[1:])

    if not os.environ.get("SIGNOFF_DIR"):
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        # parameters and noise at this corner, kept in the run folder for model/linearity.py
        params = read_parameters(args.params) if args.params else fitted_parameters(folder)
        print("parameters: " + ", ".join(f"{key} = {params[key]:.6g}" for key in KEYS), flush=True)
        estimate = json.loads(Path(args.noise).read_text()) if args.noise else noise_estimate(folder)
        record = {
            "corner": os.environ.get("SIGNOFF_CORNER", "unnamed"),
            "params_from": args.params or "model/fit.py",
            "noise_from": args.noise or "benches/noise.spice",
            "params": params,
            "noise": estimate,
        }
        (folder / "record.json").write_text(json.dumps(record, indent=1) + "\n")

        # white noise per cycle that gives the estimate's variance over the count
        i_noise = 1e-12 * estimate["i_noise_count_pa"] * math.sqrt(CYCLES)
        i_period = 1e-12 * estimate["i_noise_pa"]
        print(f"noise per cycle: {1e12 * i_noise:.1f} pA for the count, {1e12 * i_period:.1f} pA "
              f"period rms", flush=True)

        # records: estimate's noise, period rms as white noise, and no noise
        vvp = compile_model(folder)
        offset, rms, spread = floor_record(vvp, folder, "dr_count", params, i_noise)
        _, rms_period, _ = floor_record(vvp, folder, "dr_period", params, i_period)
        _, rms_quiet, _ = floor_record(vvp, folder, "dr_quiet", params, 0.0)
    except (MeasureError, OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figures = {
        "i_noise_pa": estimate["i_noise_pa"],
        "i_noise_count_pa": estimate["i_noise_count_pa"],
        "i_noise_model_pa": 1e12 * i_noise,
        "step_pa": 1e12 * (params["i_src"] + params["i_snk"]) / CYCLES,
        "offset_pa": 1e12 * offset,
        "error_rms_pa": 1e12 * rms,
        "spread_rms_pa": 1e12 * spread,
        "dr_db": dynamic_range(rms),
        "error_rms_period_pa": 1e12 * rms_period,
        "dr_period_db": dynamic_range(rms_period),
        "error_rms_quiet_pa": 1e12 * rms_quiet,
        "dr_quiet_db": dynamic_range(rms_quiet),
        "reference_drift_pct": trim.drift_pct(params["i_src"], params["i_snk"]),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
