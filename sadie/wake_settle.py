"""The shortest SETTLE that gives a valid first bit in every wake_hot case of a corner

Reads the run folders of `make wake-settle`: each post.log lists, for every SETTLE from 12 to the
run's own, the double layer's recharge in the last cycle of such a hold. A first bit is valid when
that recharge is within 18 nA (sadie.settle.CURRENT_TOLERANCE). Every named folder must hold the
stated number of runs, each with its settle lines, since a sign-off run that stopped early leaves
fewer.
"""

import re
import sys
from pathlib import Path

from sadie.post import PERIOD
from sadie.settle import CURRENT_TOLERANCE

LINE = re.compile(r"^settle\s+(\d+) recharge_na\s+(\S+)$", re.M)


def recharges(post_log):
    if not post_log.exists():
        raise ValueError(f"{post_log}: missing")
    found = {int(cycles): float(value) for cycles, value in LINE.findall(post_log.read_text())}
    if not found:
        raise ValueError(f"{post_log}: no settle lines")
    return found


def summary(root, folders, count):
    rows = []
    for corner in (Path(root) / folder for folder in folders):
        runs = sorted(path for path in corner.glob("spec/wake_hot/*") if path.is_dir())
        if len(runs) != count:
            raise ValueError(f"{corner}: {len(runs)} wake_hot runs, {count} expected")
        logs = [run / "post.log" for run in runs]
        cases = {log.parent.name: recharges(log) for log in logs}
        settles = sorted(set.intersection(*(set(case) for case in cases.values())))
        valid = [k for k in settles
                 if all(abs(case[j]) <= 1e9 * CURRENT_TOLERANCE for case in cases.values() for j in case if j >= k)]
        if valid:
            k = valid[0]
            name, worst = max(((name, case[k]) for name, case in cases.items()), key=lambda item: abs(item[1]))
            rows.append(f"{corner.name}: SETTLE {k} ({1e6 * (k + 1) * PERIOD:.0f} us), {len(cases)} cases, "
                        f"worst {worst:+.1f} nA ({name})")
        else:
            name, worst = max(((name, case[settles[-1]]) for name, case in cases.items()), key=lambda item: abs(item[1]))
            rows.append(f"{corner.name}: no SETTLE up to {settles[-1]}, {len(cases)} cases, "
                        f"worst {worst:+.1f} nA at {settles[-1]} ({name})")
    return rows


def main(argv):
    if len(argv) < 3 or not argv[1].isdigit():
        print("usage: python3 -m sadie.wake_settle RUN_ROOT CASES FOLDER ...", file=sys.stderr)
        return 2
    try:
        for row in summary(argv[0], argv[2:], int(argv[1])):
            print(row)
    except (OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
