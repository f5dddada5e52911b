#!/usr/bin/env python3
# SADIE sequencer bench

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "sadie_seq_bench.sv"
DESIGN = ROOT / "rtl" / "sadie_seq.sv"
MODEL = ROOT / "model" / "sadie_model.sv"
FIGURE = re.compile(r"^failures = (\d+)$")
COMPILE_SECONDS = 300
RUN_SECONDS = 300


def fail(message):
    print(f"sequencer bench failed: {message}", flush=True)
    sys.exit(1)


def main():
    # Find the tools and the cell models
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    cells = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [cells / "primitives.v", cells / "sky130_fd_sc_hd.v"]
    for source in (BENCH, DESIGN, MODEL, *models):
        if not source.is_file():
            fail(f"missing {source}")

    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_bench")
    run_dir.mkdir(parents=True, exist_ok=True)
    seed = os.environ.get("SIGNOFF_SEED", "1")
    if not seed.isdigit():
        seed = "1"

    # Compile
    image = run_dir / "sadie_seq_bench.vvp"
    print(f"compiling {BENCH.relative_to(ROOT)} in {run_dir}", flush=True)
    try:
        result = subprocess.run(
            ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(image),
             "-s", "sadie_seq_bench", str(BENCH), str(DESIGN), str(MODEL), *map(str, models)],
            cwd=ROOT, capture_output=True, text=True, timeout=COMPILE_SECONDS)
    except subprocess.TimeoutExpired:
        fail(f"iverilog timed out after {COMPILE_SECONDS} s")
    (run_dir / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(result.stdout + result.stderr, end="")
        fail("compile error")

    # Simulate, passing each line on as it comes
    print(f"simulating with seed {seed}", flush=True)
    lines = []
    with open(run_dir / "sim.log", "w") as log:
        process = subprocess.Popen(["vvp", "-n", str(image), f"+seed={seed}"], cwd=ROOT,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        try:
            for line in process.stdout:
                log.write(line)
                print(line, end="", flush=True)
                lines.append(line.strip())
            code = process.wait(timeout=RUN_SECONDS)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            fail(f"vvp timed out after {RUN_SECONDS} s")
    if code != 0 or any("FATAL" in line for line in lines):
        fail(f"simulation ended with code {code}")

    # Require exactly one figure
    figures = [line for line in lines if FIGURE.match(line)]
    if len(figures) != 1:
        fail(f"expected one failures line, found {len(figures)}")


if __name__ == "__main__":
    main()
