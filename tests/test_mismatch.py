"""Pelgrom look-ups of the sizing tables"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))

import gmid_tables  # noqa: E402


def test_every_device_has_coefficients():
    for device in gmid_tables.DEVICES:
        a_vt, a_beta = gmid_tables.pelgrom(device)
        # a few mV um and a few % um, in V um and fractions
        assert 1e-3 < a_vt < 30e-3, device
        assert 0.0 <= a_beta < 0.1, device


def test_offset_area_known_answer(monkeypatch):
    monkeypatch.setattr(gmid_tables, "pelgrom", lambda device: (5e-3, 0.0))
    # 5 mV um for 0.25 mV sigma needs 400 um2
    assert gmid_tables.offset_area("nfet_01v8", 0.25e-3) == pytest.approx(400.0)
    # four times the area halves the sigma
    assert gmid_tables.offset_area("nfet_01v8", 0.125e-3) == pytest.approx(1600.0)


def test_mirror_area_adds_both_terms(monkeypatch):
    monkeypatch.setattr(gmid_tables, "pelgrom", lambda device: (5e-3, 0.02))
    # (10 x 5 mV um)^2 + (2 % um)^2 = 0.0029 um2, for 1 % sigma
    assert gmid_tables.mirror_area("pfet_01v8", 10, 0.01) == pytest.approx(29.0)


def test_unknown_device_fails():
    with pytest.raises(KeyError):
        gmid_tables.pelgrom("nokit_fet")
