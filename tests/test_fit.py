"""Model fit and model bench arithmetic on known records"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import agreement  # noqa: E402
import fit  # noqa: E402
from sadie import trim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def test_figures_read_echo_and_measure_lines():
    print("echo and measure lines of an ngspice log", flush=True)
    log = "\n".join([
        "Circuit: * SADIE fit",
        "level_0             =  6.009357e-07 from=  4.900000e-06 to=  9.905600e-06",
        "cint_pf = 41.86",
        "Warning: Dynamic gmin stepping failed",
        "level_1 = -6.0e-07",
        "level_1 = -5.0e-07",
        "ratio = 1.2.3",
    ])
    values = fit.figures(log)
    assert values["level_0"] == pytest.approx(6.009357e-07)
    assert values["cint_pf"] == pytest.approx(41.86)
    assert values["level_1"] == pytest.approx(-5.0e-07)
    assert "ratio" not in values


def test_committed_trim_code_is_read():
    print("trim code from the committed file", flush=True)
    code = fit.trim_code((ROOT / "benches" / "trim_code.spice").read_text())
    assert 0 <= code <= 31
    assert fit.trim_code("* table\n.param trim_code=7\n") == 7
    with pytest.raises(fit.FitError):
        fit.trim_code("* no code here\n")
    with pytest.raises(fit.FitError):
        fit.trim_code(".param trim_code=40\n")


def test_reference_averages_both_swap_states_after_the_first_level():
    print("source and sink from five held levels", flush=True)
    levels = [700e-9, -590e-9, 610e-9, -596e-9, 604e-9]
    source, sink = fit.reference(levels)
    assert source == pytest.approx(607e-9)
    assert sink == pytest.approx(593e-9)


def test_reference_fails_on_short_or_wrong_signed_levels():
    print("short and wrong-signed level lists", flush=True)
    with pytest.raises(fit.FitError):
        fit.reference([600e-9, -600e-9, 600e-9, -600e-9])
    with pytest.raises(fit.FitError):
        fit.reference([600e-9, 600e-9, 600e-9, 600e-9, 600e-9])


def synthetic_record(c_int, i_zero, g_leak, source=600e-9, sink=600e-9, step=10e-9):
    """The core run's record for known parameters, stepped by the trapezoidal rule

    The bit alternates every 10 us from 10.05 us after hold falls at 5 us, and the known current
    is drawn over KNOWN_FROM_US to KNOWN_TO_US with 0.1 us ramps, as in the fit's own deck.
    """
    time = np.arange(0.0, 1e-6 * fit.CORE_END_US + step / 2, step)
    ramp = np.array([fit.KNOWN_FROM_US, fit.KNOWN_FROM_US + 0.1, fit.KNOWN_TO_US, fit.KNOWN_TO_US + 0.1])
    known = np.interp(time, 1e-6 * ramp, [0.0, 1e-9 * fit.KNOWN_NA, 1e-9 * fit.KNOWN_NA, 0.0])

    # take the reference at each step's midpoint, so that no bit edge falls on a time point
    middle = time[:-1] + step / 2
    source_half = np.floor((middle - 10.05e-6) / 10e-6) % 2 == 0
    reference = np.where(middle < 10.05e-6, -sink, np.where(source_half, source, -sink))
    reference[middle < 5e-6] = 0.0
    drive = i_zero + 0.5 * (known[:-1] + known[1:]) - reference

    v_int = np.zeros_like(time)
    a = g_leak * step / (2 * c_int)
    for index, current in enumerate(drive):
        v_int[index + 1] = (v_int[index] * (1 - a) + step * current / c_int) / (1 + a)
    return time, v_int, known


def test_integrator_recovers_known_parameters():
    print("capacitance, offset and leakage from a synthetic core run", flush=True)
    c_int, i_zero, g_leak = 41.9e-12, 0.43e-9, 20e-12
    time, v_int, known = synthetic_record(c_int, i_zero, g_leak)
    windows = [(1e-6 * start, 1e-6 * stop) for start, stop in fit.SEGMENTS_US]
    rows = fit.segment_records(time, v_int, known, windows)
    fitted = fit.integrator(rows)
    assert fitted[0] == pytest.approx(c_int, rel=1e-4)
    assert fitted[1] == pytest.approx(i_zero, abs=2e-12)
    assert fitted[2] == pytest.approx(g_leak, abs=1e-12)


def test_integrator_moves_about_two_tenths_of_a_volt():
    print("the known current moves the integrator by its charge over Cint", flush=True)
    time, v_int, known = synthetic_record(40e-12, 0.0, 0.0)
    start, stop = fit.SEGMENTS_US[1]
    rows = fit.segment_records(time, v_int, known, [(1e-6 * start, 1e-6 * stop)])
    assert rows[0, 0] == pytest.approx(1e-9 * fit.KNOWN_NA * 1e-6 * (stop - start) / 40e-12, rel=1e-3)


def test_integrator_fails_without_a_known_segment():
    print("records that cannot separate the three unknowns", flush=True)
    time, v_int, known = synthetic_record(40e-12, 1e-9, 0.0)
    rows = fit.segment_records(time, v_int, np.zeros_like(known), [(30e-6, 110e-6), (230e-6, 310e-6)])
    with pytest.raises(fit.FitError):
        fit.integrator(rows)
    with pytest.raises(fit.FitError):
        fit.segment_records(time, v_int, known, [(30e-6, 400e-6)])


def test_offset_current_gives_back_the_mean_reference():
    print("offset current from the zero-input drift", flush=True)
    assert fit.offset_current(0.4e-9, 601e-9, 600e-9) == pytest.approx(0.9e-9)
    assert fit.offset_current(-150e-9, 600e-9, 300e-9) == pytest.approx(0.0, abs=1e-18)


def test_fit_fails_outside_signoff(monkeypatch, tmp_path, capsys):
    print("the fit exits non-zero without its run folder and netlists", flush=True)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(sys, "argv", ["fit.py", "--params", str(tmp_path / "params.json")])
    assert fit.main() == 1
    assert not (tmp_path / "params.json").exists()
    assert "fit failed" in capsys.readouterr().err


def test_reference_drift_is_signed():
    print("reference drift against 600 nA", flush=True)
    assert trim.drift_pct(606e-9, 612e-9) == pytest.approx(1.5)
    assert trim.drift_pct(600e-9, 300e-9) == pytest.approx(-25.0)


def test_each_corner_has_a_current_and_both_signs_are_covered():
    print("input current of each corner", flush=True)
    currents = [agreement.case_current(corner, "") for corner in ("tt", "ss_cold", "ff_hot")]
    assert min(currents) < 0 < max(currents)
    assert agreement.case_current("ss_hot", "ss") == agreement.CASES["ss_cold"]
    assert agreement.potential(-250e-9) == -0.5
    with pytest.raises(agreement.BenchError):
        agreement.case_current("nokit", "")


def test_density_deck_keeps_the_bench_and_adds_the_corner():
    print("transistor deck from the density bench", flush=True)
    template = (ROOT / "benches" / "density.spice").read_text()
    deck = agreement.density_deck(template, "/run/header.spice", "/run/cells.spice", -250e-9)
    lines = deck.splitlines()
    assert lines[0].startswith("* ")
    assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice", ".param iin=-2.5e-07"]
    assert "$ROOT" not in deck
    assert f".include {ROOT}/spice/sadie_afe.spice" in deck
    assert "write density.raw" in deck
    with pytest.raises(agreement.BenchError):
        agreement.density_deck(template.replace("write density.raw", ""), "h", "n", 0.0)
