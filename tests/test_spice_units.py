"""SPICE numbers with their scale letters"""

import pytest

from sadie.spice_units import number


def test_scale_letters():
    assert number("2k") == pytest.approx(2e3)
    assert number("1meg") == pytest.approx(1e6)
    assert number("1.5m") == pytest.approx(1.5e-3)
    assert number("1.03e-18") == pytest.approx(1.03e-18)
    assert number("100ns", "s") == pytest.approx(1e-7)


def test_unreadable_number_fails():
    with pytest.raises(ValueError):
        number("2 k")
