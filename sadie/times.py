"""Run times of each bench from a sign-off output folder"""

import json
import sys
from collections import defaultdict
from pathlib import Path

from sadie.spice_units import number


PERIOD = 10e-6


def seconds(text):
    """An ngspice time such as 2175u, 1.5m or 3e-3, in seconds"""
    return number(text, "s")


def simulated_cycles(deck):
    """Clock cycles of every transient in a run's deck"""
    total = 0.0
    for line in Path(deck).read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0].lower() == "tran":
            total += seconds(fields[2]) / PERIOD
    return total


def bench_times(out):
    """Per bench: number of runs, summed run seconds and the longest run

    A run lasts from the writing of its command line to the last write of its log,
    a deck's run.log or a command bench's command.log.
    """
    spec = Path(out) / "spec"
    runs = defaultdict(list)
    for kind in ("run", "command"):
        for start in spec.glob(f"*/*/{kind}.log.cmd"):
            log = start.with_name(f"{kind}.log")
            if log.exists():
                runs[start.parent.parent.name].append(max(0.0, log.stat().st_mtime - start.stat().st_mtime))
    return runs


def bench_cycles(out):
    """Per bench: clock cycles simulated in all its decks"""
    cycles = defaultdict(float)
    for deck in (Path(out) / "spec").glob("*/*/run.sp"):
        cycles[deck.parent.parent.name] += simulated_cycles(deck)
    return cycles


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m sadie.times OUT_FOLDER", file=sys.stderr)
        return 2
    out = Path(argv[0])
    report = out / "report.json"
    if not report.exists():
        print(f"{report} is missing: no sign-off run to time", file=sys.stderr)
        return 1
    checks = json.loads(report.read_text())["checks"]
    print(f"== bench run times (s) in {out}")
    print(f"{'bench':16s} {'runs':>5s} {'cycles':>8s} {'summed':>9s} {'longest':>9s}")
    total = 0.0
    total_cycles = 0.0
    cycles = bench_cycles(out)
    for bench, times in sorted(bench_times(out).items()):
        total += sum(times)
        total_cycles += cycles[bench]
        print(f"{bench:16s} {len(times):5d} {cycles[bench]:8.0f} {sum(times):9.0f} {max(times):9.0f}")
    print(f"{'all runs':16s} {'':5s} {total_cycles:8.0f} {total:9.0f}")
    print(f"summed run time {total / 60:.1f} min for {total_cycles:.0f} simulated clock cycles")
    for name, check in checks.items():
        print(f"check {name}: {check.get('status')} in {check.get('seconds', 0):.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
