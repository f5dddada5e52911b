"""Each block's shortest bench at the range crossings, written to doc/crossings.md"""

import json
import os
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

CONFIG = "targets/crossings.toml"
OUT = Path("build/crossings")
TABLE = Path("doc/crossings.md")
ROW_FILES = ["signoff/sadie.limits.toml", "signoff/sadie.toml"]
# Each group runs with its own settings, since signoff refuses a setting that a deck never uses.
# E = +0.5 V with +500 nA leaves the reference source and the CTIA output the least headroom.
GROUPS = {
    "blocks": (["bias_start", "ca_offset", "control_loop", "ctia_headroom", "ctia_loop", "ctia_loop_open",
                "offset", "ref_compliance", "sleep"], []),
    "supply": (["supply"], ["icell=500n"]),
    "potential": (["potential"], ["vcell=0.5", "icell=500n"]),
}
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|-?inf)\s*$")


class CrossingError(Exception):
    pass


def crossing_corners(config=CONFIG):
    with open(config, "rb") as handle:
        return tomllib.load(handle)["corner"]


def limits():
    rows = {}
    for path in ROW_FILES:
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows[row["name"]] = row
    return rows


def judge(row, value):
    if value != value:
        return "missed"
    if "min" in row and value < row["min"]:
        return "missed"
    if "max" in row and value > row["max"]:
        return "missed"
    return "met"


def worst(row, values):
    """The value nearest its limit, or beyond it: the least for a min row, else the greatest"""
    if not values:
        raise CrossingError(f"row {row['name']} has no values to pick from")
    if any(value != value for value in values):
        return float("nan")
    return min(values) if "min" in row and "max" not in row else max(values)


def pick(row, entries):
    """The entry that shows a row at its worst: a run without a value, a miss, else the worst figure"""
    for result in ("no value", "missed"):
        failing = [entry for entry in entries if entry["result"] == result]
        if failing:
            entries = failing
            break
    if entries[0]["value"] is None:
        return entries[0]
    value = worst(row, [entry["value"] for entry in entries])
    return next(entry for entry in entries if entry["value"] == value or value != value)


def bound(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    if "samples" in row:
        return f"{row.get('statistic', 'each sample')} {' and '.join(parts)}, {row['samples']} samples"
    return " and ".join(parts)


def split_run(folder_name, corner_names):
    """Corner and settings of a run folder such as ss_1v7_0c_cdl_10n_diffusion_1"""
    for corner in sorted(corner_names, key=len, reverse=True):
        if folder_name == corner:
            return corner, ""
        if folder_name.startswith(corner + "_"):
            words = folder_name[len(corner) + 1:].split("_")
            if len(words) % 2:
                raise CrossingError(f"run folder {folder_name} has an odd list of settings")
            return corner, " ".join(f"{words[i]}={words[i + 1]}" for i in range(0, len(words), 2))
    raise CrossingError(f"run folder {folder_name} names no crossing corner")


def figures(run):
    """Every 'name = number' line that the run's deck and post script printed"""
    found = {}
    for log in ("run.log", "post.log"):
        path = run / log
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def failure(run):
    """First error line of a run that printed no figure"""
    for log in ("run.log", "post.log"):
        path = run / log
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            if line.lstrip().startswith("Error") or "MeasureError" in line:
                return line.strip()
    return "no log" if not (run / "run.log").exists() else "the figure was not printed"


def netlist(run):
    cells = run / "cells.spice"
    if not cells.exists():
        return "unknown"
    return "extracted core" if "extracted by Magic" in cells.read_text(errors="replace") else "schematic"


def bench_results(spec_folder, bench, rows, corner_names):
    """One entry a row, crossing and setting of one bench, failures kept"""
    bench_rows = [row for row in rows.values() if row["figure"].split(".")[0] == bench]
    runs = sorted(path for path in (spec_folder / bench).glob("*") if path.is_dir())
    if not runs:
        raise CrossingError(f"bench {bench} left no run folders in {spec_folder}")
    results = []
    for run in runs:
        corner, settings = split_run(run.name, corner_names)
        printed = figures(run)
        for row in bench_rows:
            values = printed.get(row["figure"].split(".", 1)[1], [])
            entry = {"row": row["name"], "bench": bench, "corner": corner, "settings": settings,
                     "netlist": netlist(run), "values": values}
            if not values:
                entry.update(value=None, result="no value", note=failure(run))
            elif "samples" in row:
                entry.update(value=worst(row, values), result="not judged",
                             note=f"a {row.get('statistic', 'per-sample')} row over mismatch samples")
            else:
                entry.update(value=worst(row, values), result=judge(row, worst(row, values)), note="")
            results.append(entry)
    return results


def git(*arguments):
    return subprocess.run(["git", *arguments], text=True, capture_output=True, check=True).stdout.strip()


def simulate(name, benches, settings, corners, jobs):
    """One signoff sim of a group at every crossing, stamped with its commit"""
    out = OUT / name
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "--samples", "0",
               "-j", jobs, "--out", str(out)]
    for setting in settings:
        command += ["--at", setting]
    stamp = {"commit": git("rev-parse", "--short", "HEAD"), "dirty": bool(git("status", "--porcelain")),
             "started": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
    print(f"running {', '.join(benches)} at {len(corners)} crossings on {jobs} cores", flush=True)
    result = subprocess.run(command, text=True, capture_output=True)
    print(result.stdout[-4000:], flush=True)
    if result.returncode and not (out / "spec").exists():
        print(result.stderr[-4000:], file=sys.stderr)
    stamp.update(finished=datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"), exit=result.returncode)
    (out / "stamp.json").write_text(json.dumps(stamp, indent=1))


def cell(entry):
    if entry["value"] is None:
        return "no value"
    text = f"{entry['value']:.3g}"
    return text if entry["result"] in ("met", "not judged") else f"**{text} {entry['result']}**"


def corner_line(corner):
    rc = f"{corner['res']} / {corner['cap']}" if "res" in corner else "typical"
    return (f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['params']['vdd_dig']:g} "
            f"| {corner['temp']:g} | {rc} |")


def run_line(name, benches, settings, stamp):
    if stamp is None:
        return f"| {name} | {', '.join(benches)} | {' '.join(settings) or 'none'} | not run | |"
    commit = stamp["commit"] + (" with uncommitted changes" if stamp["dirty"] else "")
    return (f"| {name} | {', '.join(benches)} | {' '.join(settings) or 'none'} | {commit} "
            f"| {stamp['started']} to {stamp['finished']} |")


def write_table(corners, rows, groups):
    names = [corner["name"] for corner in corners]
    results, stamps = [], {}
    for name, (benches, _) in groups.items():
        stamp_path = OUT / name / "stamp.json"
        if not stamp_path.exists():
            stamps[name] = None
            continue
        stamps[name] = json.loads(stamp_path.read_text())
        for bench in benches:
            results += bench_results(OUT / name / "spec", bench, rows, names)

    # worst over the settings and cases of each row and crossing
    grouped = {}
    for entry in results:
        grouped.setdefault((entry["row"], entry["corner"]), []).append(entry)
    table = {key: pick(rows[key[0]], entries) for key, entries in grouped.items()}

    lines = [
        "# Range crossings",
        "",
        "This table is generated by `python3 -m sadie.crossings` (`make crossings`), which runs "
        f"`signoff sim` on `{CONFIG}`, so do not edit it. It runs each block's shortest bench once, "
        "without mismatch samples, at the crossings of the specification's ranges that the three "
        "sign-off corners leave out. VDDA is the corner's supply and VDD the digital supply (`vdd_dig`).",
        "",
        "| Crossing | Process | VDDA (V) | VDD (V) | Temperature (°C) | Resistors / capacitors |",
        "|---|---|---|---|---|---|",
        *[corner_line(corner) for corner in corners],
        "",
        "## Runs",
        "",
        "| Group | Benches | Settings | Commit | Ran |",
        "|---|---|---|---|---|",
        *[run_line(name, benches, settings, stamps[name]) for name, (benches, settings) in groups.items()],
        "",
        "## Results",
        "",
        "Each cell holds the worst figure of the row at that crossing, over the bench's settings and "
        "cases. A row is held to its own limit at every crossing, also where the specification states "
        "it at one corner. Rows judged on mismatch samples are shown with their nominal figure and are "
        "not judged here. The core is simulated from its extracted layout where the netlist column says "
        "so. The other blocks are always schematics.",
        "",
        "| Row | Limit | Unit | Netlist | " + " | ".join(names) + " |",
        "|---|---|---|---|" + "---|" * len(names),
    ]
    order = list(dict.fromkeys(entry["row"] for entry in results))
    counts = {"met": 0, "missed": 0, "no value": 0, "not judged": 0}
    for name in order:
        row = rows[name]
        entries = [table.get((name, corner)) for corner in names]
        kinds = sorted({entry["netlist"] for entry in entries if entry})
        cells = []
        for entry in entries:
            if entry is None:
                cells.append("not run")
                continue
            counts[entry["result"]] += 1
            cells.append(cell(entry))
        lines.append(f"| {name} | {bound(row) or 'none'} | {row.get('unit', '')} | {', '.join(kinds)} | "
                     + " | ".join(cells) + " |")

    failed = [entry for entry in table.values() if entry["result"] in ("missed", "no value")]
    lines += ["", f"Of {sum(counts.values())} cases, {counts['met']} are met, {counts['missed']} missed, "
              f"{counts['no value']} gave no value and {counts['not judged']} are not judged.", ""]
    if failed:
        lines += ["## Failures", "", "The cause of each failure and its fix, or why it is still open, is given in the "
                  "design notes (`doc/design_notes.md`).", "",
                  "| Row | Crossing | Settings | Result | Reason |", "|---|---|---|---|---|"]
        for entry in failed:
            shown = "no value" if entry["value"] is None else f"{entry['value']:.4g} {entry['result']}"
            lines.append(f"| {entry['row']} | {entry['corner']} | {entry['settings'] or 'none'} | {shown} "
                         f"| {entry['note'] or 'beyond the limit'} |")
        lines.append("")
    not_run = [name for name, stamp in stamps.items() if stamp is None]
    if not_run:
        lines += [f"Groups not run: {', '.join(not_run)}.", ""]
    TABLE.write_text("\n".join(lines))
    return counts


def main(arguments):
    # --table rewrites the table from the runs already in build/crossings
    table_only = "--table" in arguments
    arguments = [argument for argument in arguments if argument != "--table"]
    chosen = [] if table_only else arguments or list(GROUPS)
    unknown = [name for name in chosen if name not in GROUPS]
    if unknown:
        print(f"unknown groups {', '.join(unknown)}, choose from {', '.join(GROUPS)}", file=sys.stderr)
        return 2
    corners = crossing_corners()
    jobs = os.environ.get("CROSSING_JOBS", "2")

    # run the chosen groups, then tabulate every group that has run
    for name in chosen:
        simulate(name, *GROUPS[name], [corner["name"] for corner in corners], jobs)
    try:
        counts = write_table(corners, limits(), GROUPS)
    except CrossingError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"wrote {TABLE}: {counts['met']} met, {counts['missed']} missed, {counts['no value']} without a value, "
          f"{counts['not judged']} not judged", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
