"""Simulator options of the transient decks.

ngspice's device bypass keeps a device's last currents while its terminals move less than the
tolerances. A transistor tank kicked by a fraction of a millivolt then cannot grow: the model
bench's oscillator probe at ss stayed at 0.4 mV for 24 ns with bypass and reached 0.39 V without.
Bypass is therefore kept out of every deck with a transistor oscillator."""
from pathlib import Path

from bamquad import loop, osc, power, tdc

CORNER = {"name": "tt", "vdd": 1.8, "temp": 27.0, "header": "header.spice", "netlist": "cells.spice",
          "folder": Path(".")}


def options(deck):
    lines = [line.strip().strip('"') for line in deck.splitlines() if line.strip().lower().startswith(".options")]
    assert len(lines) == 1, lines
    return lines[0].split()


def test_oscillator_deck_has_no_bypass():
    deck = "\n".join(osc.deck(CORNER, [(0.0, 0, 0)], True, 10e-9, ["v(ip)"]))
    assert "bypass=1" not in options(deck)
    assert "klu" in options(deck)


def test_power_deck_has_no_bypass():
    deck = power.deck(CORNER)
    deck = deck if isinstance(deck, str) else "\n".join(deck)
    assert "bypass=1" not in options(deck)


def test_tdc_deck_bypasses():
    deck = tdc.deck(CORNER)
    deck = deck if isinstance(deck, str) else "\n".join(deck)
    assert "bypass=1" in options(deck)


def test_loop_bypasses_only_with_the_behavioural_oscillator():
    start = loop.Start(coarse=13, fine=42, kv=0.45e6, nq=11.9, set_quadrant=2, set_count=5)
    settling, _, _ = loop.loop_deck(CORNER, start, 4, 2, whole=False)
    whole, _, _ = loop.loop_deck(CORNER, start, 4, 2, whole=True)
    assert "bypass=1" in options(settling)
    assert "bypass=1" not in options(whole)


def test_tdc_deck_writes_what_its_readers_read():
    deck = tdc.deck(CORNER)
    deck = deck if isinstance(deck, str) else "\n".join(deck)
    line = next(line for line in deck.splitlines() if line.startswith("wrdata"))
    assert len(line.split()) - 2 == len(tdc.VECTORS)


def test_loop_keeps_the_block_benches_trtol():
    start = loop.Start(coarse=13, fine=42, kv=0.45e6, nq=11.9)
    for whole in (False, True):
        deck, _, _ = loop.loop_deck(CORNER, start, 4, 2, whole=whole)
        lines = [line.strip() for line in deck.splitlines()]
        assert lines.index("set xtrtol=7") < next(k for k, line in enumerate(lines) if line.startswith("tran "))


def test_loop_enables_read_high_from_the_logic_reset_value():
    start = loop.Start(coarse=13, fine=42, kv=0.45e6, nq=11.9)
    deck, _, _ = loop.loop_deck(CORNER, start, 4, 2, whole=True)
    lines = deck.splitlines()
    bridge = next(line for line in lines if line.startswith("aenable"))
    model = next(line for line in lines if line.startswith(".model enable"))
    assert bridge.split("]")[1].split() == ["[en_bias", "en_core", "en_lane", "en_tdc", "en_div"]
    assert "out_low=1.8" in model and "out_high=0" in model
    assert "den_bias" not in next(line for line in lines if line.startswith("adrive"))
