"""Tabulation of the range crossings"""

import math

import pytest

from sadie import crossings

MARGIN = {"name": "ctia_loop_open", "figure": "ctia_loop_open.pm_deg", "min": 45}
CURRENT = {"name": "offset_current", "figure": "offset.current_na", "max": 2.0}
CORNERS = ["tt_0c", "tt_70c", "ss_1v7_0c", "ss_rc_low"]


def write_run(folder, log):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    (folder / "cells.spice").write_text("* The cells of bench offset\n* sadie_core, extracted by Magic\n")


def test_worst_in_both_orders():
    assert crossings.worst(MARGIN, [53.6, 51.5, 55.0]) == 51.5
    assert crossings.worst(MARGIN, [55.0, 51.5, 53.6]) == 51.5
    assert crossings.worst(CURRENT, [0.36, 0.46, 0.39]) == 0.46
    assert crossings.worst(CURRENT, [0.46, 0.39, 0.36]) == 0.46


def test_judge_at_both_limits():
    assert crossings.judge(MARGIN, 45.1) == "met"
    assert crossings.judge(MARGIN, 44.9) == "missed"
    assert crossings.judge(CURRENT, 2.1) == "missed"
    assert crossings.judge(CURRENT, -2.1) == "met"
    assert crossings.judge(CURRENT, math.nan) == "missed"


def test_no_values_fail():
    with pytest.raises(crossings.CrossingError):
        crossings.worst(MARGIN, [])


def test_run_folder_names():
    assert crossings.split_run("tt_70c", CORNERS) == ("tt_70c", "")
    assert crossings.split_run("ss_1v7_0c_cdl_10n_diffusion_1", CORNERS) == ("ss_1v7_0c", "cdl=10n diffusion=1")
    assert crossings.split_run("ss_rc_low_icell_500n_vcell_0.5", CORNERS) == ("ss_rc_low", "icell=500n vcell=0.5")
    with pytest.raises(crossings.CrossingError):
        crossings.split_run("ff_hot", CORNERS)


def test_failed_run_stays_in(tmp_path):
    rows = {"offset_current": CURRENT}
    write_run(tmp_path / "offset" / "tt_0c", "current_na = 0.39\n")
    write_run(tmp_path / "offset" / "tt_70c", "Error: Transient op failed, timestep too small\ncurrent_na = \n")
    print("tabulating a good run and one cut short")
    results = {entry["corner"]: entry for entry in crossings.bench_results(tmp_path, "offset", rows, CORNERS)}
    assert results["tt_0c"]["result"] == "met"
    assert results["tt_0c"]["netlist"] == "extracted core"
    assert results["tt_70c"]["result"] == "no value"
    assert results["tt_70c"]["note"].startswith("Error: Transient op failed")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.bench_results(tmp_path, "offset", {"offset_current": CURRENT}, CORNERS)


def test_failure_outranks_worse_figure():
    entries = [{"value": 30.0, "result": "missed"}, {"value": None, "result": "no value"},
               {"value": 51.0, "result": "met"}]
    assert crossings.pick(MARGIN, entries)["result"] == "no value"
    assert crossings.pick(MARGIN, entries[::2])["value"] == 30.0
    assert crossings.pick(MARGIN, [entries[2], entries[0]])["value"] == 30.0
