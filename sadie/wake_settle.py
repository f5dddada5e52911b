"""The shortest SETTLE that gives a valid first bit in every wake_hot case of a corner

Reads the run folders of `make wake-settle`: each post.log lists, for every SETTLE from 12 to the
run's own, the double layer's recharge in the last cycle of such a hold. A first bit is valid when
that recharge is within 18 nA (sadie.settle.CURRENT_TOLERANCE).
"""

import re
import sys
from pathlib import Path

from sadie.settle import CURRENT_TOLERANCE

LINE = re.compile(r"^settle\s+(\d+) recharge_na\s+(\S+)$", re.M)
PERIOD_US = 10


def recharges(post_log):
    if not post_log.exists():
        raise ValueError(f"{post_log}: missing")
    found = {int(cycles): float(value) for cycles, value in LINE.findall(post_log.read_text())}
    if not found:
        raise ValueError(f"{post_log}: no settle lines")
    return found


def summary(root):
    rows = []
    for corner in sorted(path for path in Path(root).iterdir() if path.is_dir()):
        runs = sorted(path for path in corner.glob("spec/wake_hot/*") if path.is_dir())
        if not runs:
            raise ValueError(f"{corner}: no wake_hot runs")
        logs = [run / "post.log" for run in runs]
        cases = {log.parent.name: recharges(log) for log in logs}
        settles = sorted(set.intersection(*(set(case) for case in cases.values())))
        valid = [k for k in settles
                 if all(abs(case[j]) <= 1e9 * CURRENT_TOLERANCE for case in cases.values() for j in case if j >= k)]
        if valid:
            k = valid[0]
            name, worst = max(((name, case[k]) for name, case in cases.items()), key=lambda item: abs(item[1]))
            rows.append(f"{corner.name}: SETTLE {k} ({(k + 1) * PERIOD_US} us), {len(cases)} cases, "
                        f"worst {worst:+.1f} nA ({name})")
        else:
            name, worst = max(((name, case[settles[-1]]) for name, case in cases.items()), key=lambda item: abs(item[1]))
            rows.append(f"{corner.name}: no SETTLE up to {settles[-1]}, {len(cases)} cases, "
                        f"worst {worst:+.1f} nA at {settles[-1]} ({name})")
    return rows


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m sadie.wake_settle RUN_ROOT", file=sys.stderr)
        return 2
    try:
        for row in summary(argv[0]):
            print(row)
    except (OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
