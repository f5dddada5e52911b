"""Post scripts of the duty-cycle and wake benches"""

import re
from pathlib import Path

import numpy as np

from sadie import post
from sadie.spice_units import number

ROOT = Path(__file__).resolve().parent.parent


def test_missing_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for bench in ("sequence_first", "sequence", "density_wake"):
        print(f"post {bench} in an empty run folder")
        assert post.main([bench]) == 1
    assert "missing" in capsys.readouterr().err


def test_unknown_bench_is_refused(capsys):
    assert post.main(["nobench"]) == 2
    assert "usage" in capsys.readouterr().err


def test_first_driven_skips_the_release_spike():
    # a 5 ns spike right after release, then the pin ramps to the cell current from 2 to 3 us
    time = np.array([0.0, 1e-8, 1.2e-8, 1.7e-8, 2e-8, 2e-6, 3e-6, 10e-6])
    current = np.array([0.0, 0.0, 600e-9, 0.0, 0.0, 0.0, 500e-9, 500e-9])
    driven = post.first_driven(time, current, 500e-9, 1e-8)
    assert abs(driven - (2.5e-6 - 1e-8)) < 2e-8


def test_counter_resistance_is_the_cells():
    # the wake post takes the CE current from the voltage across the cell's solution resistance
    cell = (ROOT / "benches" / "randles.spice").read_text()
    rsol = re.search(r"^\.param rsol=(\S+)", cell, flags=re.M)
    assert rsol, "benches/randles.spice no longer sets rsol"
    assert number(rsol.group(1)) == post.CELL_RSOL
