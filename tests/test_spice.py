import pathlib

import pytest

import spice

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_deck_sets_params_and_lines():
    deck = spice.Deck("deck_inverter", CASES)
    deck.param(fins=4, level=0.25).replace("vin", "vin in 0 pwl(0 0 10p {vdd})")
    deck.replace(".tran", ".tran 1p 200p")
    text = deck.text()
    assert ".param fins=4\n" in text and ".param level=0.25\n" in text
    assert "vin in 0 pwl(0 0 10p {vdd})\n" in text
    assert ".tran 1p 200p\n" in text and ".tran 1p 100p" not in text
    assert "xinv in out vdd 0 inverter" in text


def test_deck_refuses_unknown_or_repeated_names():
    deck = spice.Deck("deck_inverter", CASES)
    with pytest.raises(spice.SimulationError):
        deck.param(width=3)
    with pytest.raises(spice.SimulationError):
        deck.replace("vout", "vout out 0 0")
    with pytest.raises(spice.SimulationError):
        spice.Deck("no_such_deck", CASES)


def test_deck_needs_corner_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.Deck("deck_inverter", CASES).run(tmp_path)
