#!/usr/bin/env python3
# SADIE model against the transistors

import json
import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sadie import post, raw, spiceinit  # noqa: E402
from sadie.density import MeasureError  # noqa: E402

DENSITY_DECK = ROOT / "benches" / "density.spice"
MODEL = ROOT / "model" / "sadie_model.sv"
TESTBENCH = ROOT / "model" / "tb_density.sv"
SKIP = 15
CYCLES = 200
FIT_SECONDS = 900
NGSPICE_SECONDS = 3000
ICARUS_SECONDS = 120

# One current a corner, anodic at E = +0.5 V and cathodic at E = -0.5 V as in the density bench,
# so that the corners between them cover both signs. Corners of other names go by their process.
CASES = {"tt": 400e-9, "ss_cold": -250e-9, "ff_hot": 250e-9}
PROCESS_CASES = {"tt": 400e-9, "ss": -250e-9, "ff": 250e-9}
TRACES = ["time", "v(clk_drv)", "v(bit_out)", "i(v.xb.xcell.vfar)", "i(v.xb.vwe)"]


class BenchError(Exception):
    pass


def say(message):
    print(message, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def case_current(corner, process):
    if corner in CASES:
        return CASES[corner]
    if process in PROCESS_CASES:
        return PROCESS_CASES[process]
    raise BenchError(f"no input current chosen for corner {corner!r} (process {process!r})")


def potential(current):
    return 0.5 if current > 0 else (-0.5 if current < 0 else 0.0)


def density_deck(template, header, netlist, current):
    """The density bench's deck for one current, with the corner's header and cells included"""
    lines = template.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{DENSITY_DECK.name} has no title line")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    if body.count("write density.raw") != 1 or not re.search(r"^\s*tran\s", body, flags=re.M):
        raise BenchError(f"{DENSITY_DECK.name} no longer has one tran and one write density.raw")
    return "\n".join([
        "* SADIE model bench: transistor density run",
        f".include {header}",
        f".include {netlist}",
        f".param iin={current:.6g}",
        body,
    ]) + "\n"


def run(command, folder, seconds, log, stream=False):
    """Run a tool in the run folder; its output goes to log, and to stdout as it comes if stream"""
    try:
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} not found") from error

    # kill the tool from a timer, because reading its output blocks until it ends
    expired = threading.Event()

    def expire():
        expired.set()
        process.kill()

    timer = threading.Timer(seconds, expire)
    timer.start()
    lines = []
    try:
        for line in process.stdout:
            lines.append(line)
            if stream:
                print(line, end="", flush=True)
        process.wait()
    finally:
        timer.cancel()
    text = "".join(lines)
    log.write_text(text)
    if expired.is_set():
        raise BenchError(f"{Path(command[0]).name} ran over {seconds} s")
    if process.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command[:2]))} exited with {process.returncode}, see {log}")
    return text


def fit(folder, current):
    params_file = folder / "model_params.json"
    say("fitting the model at this corner")
    run([sys.executable, str(ROOT / "model" / "fit.py"), "--params", str(params_file),
         "--potential", str(potential(current))], folder, FIT_SECONDS, folder / "fit.log", stream=True)
    params = json.loads(params_file.read_text())
    missing = [key for key in ("i_src", "i_snk", "i_os", "c_int", "g_leak", "v_cmp") if key not in params]
    if missing:
        raise BenchError(f"{params_file.name} lacks {', '.join(missing)}")
    return params


def model_density(folder, params, current):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    image = folder / "tb_density.vvp"
    say("compiling the model testbench")
    run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_density", str(TESTBENCH), str(MODEL)],
        folder, ICARUS_SECONDS, folder / "iverilog.log")

    # no noise: the transistor transient is noiseless too
    arguments = {**params, "i_in": current, "i_noise": 0.0}
    plusargs = [f"+{name}={value:.9g}" for name, value in arguments.items()]
    plusargs += ["+seed=1", f"+skip={SKIP}", f"+cycles={CYCLES}"]
    say("running the model in Icarus")
    text = run(["vvp", "-n", str(image), *plusargs], folder, ICARUS_SECONDS, folder / "model.log")
    ones = re.findall(r"^ones = (\d+)$", text, flags=re.M)
    cycles = re.findall(r"^cycles = (\d+)$", text, flags=re.M)
    if len(ones) != 1 or cycles != [str(CYCLES)]:
        raise BenchError("the model run printed no single count of 200 decisions")
    return int(ones[0])


def transistor_density(folder, header, netlist, current):
    deck = folder / "model_density.spice"
    deck.write_text(density_deck(DENSITY_DECK.read_text(), header, netlist, current))
    say(f"running the front end for {CYCLES} cycles at {1e9 * current:+.0f} nA")
    spiceinit.write(folder)
    text = run(["ngspice", "-b", deck.name], folder, NGSPICE_SECONDS, folder / "model_density.log")
    if re.search(r"^\s*error", text, flags=re.M | re.I):
        raise BenchError(f"ngspice reported an error, see {folder / 'model_density.log'}")
    try:
        traces = raw.read(folder / "density.raw", TRACES)
        ones, faradaic, _, _ = post.count_window(traces, SKIP, CYCLES)
    except (raw.RawError, MeasureError) as error:
        raise BenchError(str(error)) from error
    return ones, faradaic


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    try:
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; run under signoff as a command bench")
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        current = case_current(corner, os.environ.get("SIGNOFF_PROCESS", ""))
        say(f"model bench at {corner}: {1e9 * current:+.0f} nA at E = {potential(current):+.1f} V")
        figure("input_na", 1e9 * current)

        # fit, which prints the trimmed reference against its drift budget
        params = fit(folder, current)

        # count both over the same 200 decisions
        ones_model = model_density(folder, params, current)
        figure("ones_model", ones_model)
        ones_transistor, faradaic = transistor_density(folder, header, netlist, current)
        figure("ones_transistor", ones_transistor)
        figure("faradaic_na", 1e9 * faradaic)
    except (BenchError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr, flush=True)
        return 1

    density_model = ones_model / CYCLES
    density_transistor = ones_transistor / CYCLES
    figure("density_model", density_model)
    figure("density_transistor", density_transistor)
    figure("density_diff_pct", 100.0 * abs(density_model - density_transistor))
    return 0


if __name__ == "__main__":
    sys.exit(main())
