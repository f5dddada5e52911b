"""One conversion of the whole macro at tt, with its progress"""

import subprocess
import sys
import time
from pathlib import Path

CONFIG = "targets/conversion.toml"
OUT = Path("build/conversion")
LOG = Path("build/conversion.log")


def follow(job):
    """Print the deck's progress lines while it runs"""
    shown = set()
    while job.poll() is None:
        for log in OUT.glob("spec/conversion/*/run.log"):
            for line in log.read_text(errors="replace").splitlines():
                if line.startswith("progress") and line not in shown:
                    shown.add(line)
                    print(line, flush=True)
        time.sleep(2)


def main():
    command = ["signoff", "sim", CONFIG, "conversion", "--corner", "tt", "-j", "1", "--out", str(OUT)]
    print("simulating one conversion: 10 nF cell, +400 nA at E = +0.5 V, 200 counted cycles, tt", flush=True)

    # send signoff's output to a file, so that nothing blocks while the progress is followed
    LOG.parent.mkdir(parents=True, exist_ok=True)
    with open(LOG, "w") as sink:
        job = subprocess.Popen(command, stdout=sink, stderr=subprocess.STDOUT, text=True)
        follow(job)

    output = LOG.read_text(errors="replace")

    # signoff prints the bench's figures as "bench corner: name=value, name=value"
    figures = {}
    for line in output.splitlines():
        if not line.startswith("conversion tt"):
            continue
        for pair in line.partition(": ")[2].split(", "):
            name, _, value = pair.partition("=")
            figures[name.strip()] = value.strip()
    wanted = ["count_1", "ones_density_1", "faradaic_na_1", "density_error_pct"]
    if job.returncode != 0 or any(name not in figures for name in wanted):
        print(output)
        print("conversion failed", file=sys.stderr)
        return 1
    print(f"count {figures['count_1']} of 200, ones density {float(figures['ones_density_1']):.4f}")
    print(f"faradaic current {float(figures['faradaic_na_1']):.1f} nA, "
          f"error {float(figures['density_error_pct']):.2f} % of full scale")
    return 0


if __name__ == "__main__":
    sys.exit(main())
