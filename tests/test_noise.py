"""Noise spectra, their window integrals and the model's count record"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sadie import noise
from sadie.density import MeasureError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import dr  # noqa: E402

BOLTZMANN = 1.380649e-23

DECK = """* resistor thermal noise
.lib {lib} tt
i1 0 a dc 1u ac 1
r1 a 0 100k
i2 0 b dc 1u ac 1
xr2 b 0 0 sky130_fd_pr__res_high_po w=0.35 l=59
.control
set num_threads=1
option sparse
op
print v(b)
noise v(a) i1 dec 10 1 10meg 1
setplot noise1
write ideal.raw
noise v(b) i2 dec 10 1 10meg 1
setplot noise3
write poly.raw
.endc
.end
"""


@pytest.fixture(scope="module")
def resistor_runs(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    lib = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not lib.exists():
        pytest.fail(f"{lib} is missing")
    folder = tmp_path_factory.mktemp("noise")
    (folder / "r.sp").write_text(DECK.format(lib=lib))
    run = subprocess.run(["ngspice", "-b", "r.sp"], cwd=folder, check=True, capture_output=True, text=True)
    resistance = float(run.stdout.split("v(b) = ")[1].split()[0]) / 1e-6
    return folder, resistance


def test_ideal_resistor_makes_thermal_noise(resistor_runs):
    folder, _ = resistor_runs
    traces = noise.read_spectra(folder / "ideal.raw")
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * 100e3)
    assert traces["onoise_spectrum"] == pytest.approx(expected, rel=1e-3)
    totals = noise.device_totals(traces)
    assert sorted(totals) == ["onoise_r.xr2.rbody", "onoise_r.xr2.rhead", "onoise_r1"]
    assert totals["onoise_r1"] == pytest.approx(expected, rel=1e-3)


def test_poly_resistor_makes_thermal_noise(resistor_runs):
    folder, resistance = resistor_runs
    traces = noise.read_spectra(folder / "poly.raw")
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * resistance)
    assert resistance > 10e3
    assert traces["onoise_spectrum"] == pytest.approx(expected, rel=1e-3)


def test_white_noise_over_one_period_and_a_count():
    frequency = np.geomspace(1, 10e6, 141)
    psd = np.full_like(frequency, 1e-22)
    period = noise.window_variance(frequency, psd, noise.PERIOD)
    count = noise.window_variance(frequency, psd, noise.COUNT * noise.PERIOD)
    assert period == pytest.approx(1e-22 / (2 * noise.PERIOD), rel=0.01)
    assert count == pytest.approx(1e-22 / (2 * noise.COUNT * noise.PERIOD), rel=0.02)


def test_band_pass_noise_averages_out_over_a_count():
    # a differentiator's output has no DC content, so a long window sees little of it
    frequency = np.geomspace(1, 10e6, 141)
    psd = 1e-22 * (frequency / 1e4) ** 2 / (1 + (frequency / 1e4) ** 2)
    period = noise.window_variance(frequency, psd, noise.PERIOD)
    count = noise.window_variance(frequency, psd, noise.COUNT * noise.PERIOD)
    assert count < period / noise.COUNT / 10


def test_spectrum_short_of_the_band_fails():
    frequency = np.geomspace(10, 1e6, 41)
    with pytest.raises(MeasureError):
        noise.window_variance(frequency, np.ones_like(frequency), noise.PERIOD)


def test_groups_and_generators():
    traces = {
        "frequency": np.array([1.0, 10.0]),
        "onoise_spectrum": np.sqrt(np.array([14.0, 14.0])),
        "onoise.m.xamp.xminn.msky130_fd_pr__nfet_01v8_lvt": np.array([1.0, 1.0]),
        "onoise.m.xamp.xminn.msky130_fd_pr__nfet_01v8_lvt.id": np.array([0.8, 0.8]),
        "onoise.m.xamp.xminn.msky130_fd_pr__nfet_01v8_lvt.1overf": np.array([0.6, 0.6]),
        "onoise_r.xcell.rohmic": np.array([2.0, 2.0]),
        "onoise_r.xcell.rohmic_thermal": np.array([2.0, 2.0]),
        "onoise_rwes": np.array([3.0, 3.0]),
        "onoise_rwes_thermal": np.array([3.0, 3.0]),
    }
    groups = noise.grouped_psd(traces)
    assert groups["ctia"] == pytest.approx([1.0, 1.0])
    assert groups["cell"] == pytest.approx([4.0, 4.0])
    assert groups["bench"] == pytest.approx([9.0, 9.0])


def test_negative_device_noise_fails():
    traces = {
        "frequency": np.array([1.0, 10.0]),
        "onoise_spectrum": np.array([1.0, 1.0]),
        "onoise_rwes": np.array([1.0, -1.0]),
    }
    with pytest.raises(MeasureError):
        noise.grouped_psd(traces)


def test_truncated_spectrum_file_fails(resistor_runs, tmp_path):
    folder, _ = resistor_runs
    data = (folder / "ideal.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-100])
    with pytest.raises(MeasureError):
        noise.read_spectra(tmp_path / "short.raw")


def test_model_counts_half_at_zero_input(tmp_path):
    # a quiet model at zero input alternates from the first period after hold, so a settling
    # wait in hold that the model counted as charge would show here
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    params = dr.read_parameters(ROOT / "model" / "nominal.json")
    vvp = dr.compile_model(tmp_path)
    current, ones = dr.conversions(vvp, tmp_path, "zero", params, 0.0, 0.0, 0.0, 1, 2, 1)
    assert list(current) == [0.0, 0.0]
    assert all(abs(count - dr.CYCLES / 2) <= 1 for count in ones)


def test_missing_parameter_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"i_src": 6e-7, "i_snk": 6e-7}')
    with pytest.raises(MeasureError):
        dr.read_parameters(path)
