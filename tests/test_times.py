"""Simulated cycles of a bench's decks"""

import pytest

from sadie import times


def test_ngspice_times():
    assert times.seconds("2175u") == pytest.approx(2.175e-3)
    assert times.seconds("1.5m") == pytest.approx(1.5e-3)
    assert times.seconds("3e-3") == pytest.approx(3e-3)
    assert times.seconds("100ns") == pytest.approx(1e-7)


def test_unreadable_time_fails():
    with pytest.raises(ValueError):
        times.seconds("long")


def test_cycles_of_every_transient(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* two runs\n.control\ntran 0.1u 60u\ntran 10n 2175u 0 100n\nac dec 10 1 1meg\n.endc\n")
    # 6 cycles, then 217.5
    assert times.simulated_cycles(deck) == pytest.approx(223.5)
