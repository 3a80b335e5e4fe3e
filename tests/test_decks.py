"""Simulator options and the dither path of the transient decks.

ngspice's device bypass keeps a device's last currents while its terminals move less than the
tolerances. A transistor tank kicked by a fraction of a millivolt then cannot grow: the model
bench's oscillator probe at ss stayed at 0.4 mV for 24 ns with bypass and reached 0.39 V without.
Bypass is therefore kept out of every deck with a transistor oscillator."""
import shutil
import subprocess
from pathlib import Path

import pytest

from bamquad import behavioural, loop, osc, power, tdc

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


# dither path: every dither input of ref_dtc is driven by a kit buffer from the logic's dither code

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = {"0", "vss", "vdd", "gnd"}
BUFFER_PINS = ["a", "vgnd", "vnb", "vpb", "vpwr", "x"]


def cards(text):
    """Netlist lines with continuations joined, comments and control blocks left out, in lower case."""
    lines, control = [], False
    for raw in text.lower().splitlines():
        line = raw.strip()
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif control or not line or line.startswith("*"):
            continue
        elif line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckts(texts):
    """Subcircuit name -> (ports, cards) from netlist texts, and the cards outside any subcircuit."""
    found, top, current = {}, [], None
    for text in texts:
        for line in cards(text):
            words = line.split()
            if words[0] == ".subckt":
                current = words[1]
                found[current] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0] == ".ends":
                current = None
            elif current is not None:
                found[current][1].append(line)
            else:
                top.append(line)
    return found, top


def flatten(lines, found, nets=None, path=""):
    """(path, kind, pin -> net) of every element, subcircuits expanded; nets maps a level's local
    names to the names above it."""
    nets = nets or {}
    name = (lambda node: nets.get(node, node if node in SUPPLIES and not path else path + node))
    elements = []
    for line in lines:
        words = line.split()
        if words[0].startswith("."):
            continue
        if words[0].startswith("a"):
            groups = [group.split("]")[0].split() for group in line.split("[")[1:]]
            inputs, outputs = (groups + [[], []])[:2]
            model = line.rsplit("]", 1)[1].split()[0]
            elements.append((path + words[0], "a:" + model,
                             {**{f"in{k}": name(node) for k, node in enumerate(inputs)},
                              **{f"out{k}": name(node) for k, node in enumerate(outputs)}}))
        elif words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            cell, nodes = nodes[-1], nodes[:-1]
            if cell in found:
                ports, body = found[cell]
                assert len(ports) == len(nodes), (words[0], cell)
                mapped = {port: name(node) for port, node in zip(ports, nodes)}
                elements += flatten(body, found, mapped, f"{path}{words[0]}.")
            else:
                pins = BUFFER_PINS if cell == "sky130_fd_sc_hd__buf_2" else [str(k) for k in range(len(nodes))]
                elements.append((path + words[0], cell, {pin: name(node) for pin, node in zip(pins, nodes)}))
        else:
            elements.append((path + words[0], words[0][0], {"p": name(words[1]), "n": name(words[2])}))
    return elements


def ref_dtc_ports():
    text = (ROOT / "build" / "cells" / "ref_dtc.spice").read_text()
    ports, _ = subckts([text])[0]["ref_dtc"]
    return ports


def dither_drivers(elements, ports):
    """For each dither input of every ref_dtc: the net it sits on and what drives that net, as
    'tied' (a supply or a source), 'floating' (nothing drives it), or the net at the kit buffer's input."""
    dtcs = [pins for _, cell, pins in elements if cell == "ref_dtc"]
    assert dtcs, "no ref_dtc in the netlist"
    result = []
    for pins in dtcs:
        for port in ("d3", "d2", "d1", "d0"):
            net = pins[str(ports.index(port))]
            others = [(kind, pin) for _, kind, element in elements for pin, node in element.items()
                      if node == net and not (kind == "ref_dtc")]
            if net in SUPPLIES or any(kind in ("v", "i") for kind, _ in others):
                result.append((port, "tied"))
                continue
            buffers = [element["a"] for _, kind, element in elements
                       if kind == "sky130_fd_sc_hd__buf_2" and element["x"] == net]
            result.append((port, buffers[0] if len(buffers) == 1 else "floating"))
    return result


def top_dither_inputs(text):
    found, _ = subckts([text])
    for level in ("qvco", "lanes", "divider", "tdc"):
        found.update(subckts([(ROOT / "spice" / f"{level}.spice").read_text()])[0])
    ports, _ = found["bamquad"]
    elements = flatten([f"xtop {' '.join(ports)} bamquad"], found, {port: port for port in ports})
    return ports, dither_drivers(elements, ref_dtc_ports())


def deck_dither_inputs(deck):
    texts = [deck] + [(ROOT / "spice" / f"{level}.spice").read_text()
                      for level in ("qvco", "lanes", "divider", "tdc", "bamquad")]
    texts += [(ROOT / "spice" / "behavioural" / name).read_text() for name in ("osc.spice", "div.spice")]
    found, top = subckts(texts)
    elements = flatten(top, found)
    return elements, dither_drivers(elements, ref_dtc_ports())


def check_top(text):
    ports, drivers = top_dither_inputs(text)
    for port, source in drivers:
        assert source not in ("tied", "floating"), f"ref_dtc {port} is {source}"
        assert source == f"dither{port[1]}" and source in ports, f"ref_dtc {port} comes from {source}"


def check_deck(deck):
    elements, drivers = deck_dither_inputs(deck)
    logic = next(pins for _, kind, pins in elements if kind == "a:logic")
    outputs = [logic[f"out{k}"] for k in range(len([pin for pin in logic if pin.startswith("out")]))]
    for port, source in drivers:
        assert source not in ("tied", "floating"), f"ref_dtc {port} is {source}"
        bridge = [pins for _, kind, pins in elements if kind == "a:drive"
                  and source in pins.values() and any(pin.startswith("out") and node == source
                                                      for pin, node in pins.items())]
        assert len(bridge) == 1, f"ref_dtc {port} is not driven from a bridge of the logic's codes"
        pin = next(pin for pin, node in bridge[0].items() if node == source)
        digital = bridge[0]["in" + pin[3:]]
        # d_cosim's output vector lists its most significant bit first
        bit = len(outputs) - 1 - outputs.index(digital)
        assert bit == 25 + int(port[1]), f"ref_dtc {port} takes d_out bit {bit}"


def test_top_drives_every_dither_input():
    check_top((ROOT / "spice" / "bamquad.spice").read_text())


def test_loop_decks_bridge_the_logic_dither_code():
    start = loop.Start(coarse=13, fine=42, kv=0.45e6, nq=11.9, set_quadrant=2, set_count=5)
    for whole in (False, True):
        deck, _, _ = loop.loop_deck(CORNER, start, 4, 2, whole=whole)
        check_deck(deck)


def test_a_tied_or_floating_dither_input_fails(tmp_path):
    patch = ROOT / "tests" / "faults" / "dither_tied.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    (tmp_path / "spice").mkdir()
    shutil.copy(ROOT / "spice" / "bamquad.spice", tmp_path / "spice")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    tied = (tmp_path / "spice" / "bamquad.spice").read_text()
    assert tied != (ROOT / "spice" / "bamquad.spice").read_text()
    with pytest.raises(AssertionError, match="tied"):
        check_top(tied)
    start = loop.Start(coarse=13, fine=42, kv=0.45e6, nq=11.9)
    deck, _, _ = loop.loop_deck(CORNER, start, 4, 2, whole=False)
    floating = deck.replace("xddither1 dither1 0 0 vdd vdd bdither1", "xddither1 dither1 0 0 vdd vdd nc_dither1")
    assert floating != deck
    with pytest.raises(AssertionError, match="floating"):
        check_deck(floating)
    swapped = deck.replace("[dd3 dd2 dd1 dd0]", "[dd3 dd2 dd0 dd1]")
    assert swapped != deck
    with pytest.raises(AssertionError, match="bit"):
        check_deck(swapped)


# windowed drive: the oscillator and the TDC's converters run only around each reference edge, and
# the time step is held only there

def tran_max_step(deck):
    line = next(line for line in deck.splitlines() if line.strip().startswith("tran "))
    return float(line.split()[4])


def test_settling_deck_windows_the_oscillator_and_converters_and_lifts_the_step_outside():
    start = loop.Start(coarse=13, fine=42, kv=0.45e6, nq=11.9)
    settling, _, _ = loop.loop_deck(CORNER, start, 4, 3, whole=False)
    lines = settling.splitlines()
    oscillator = next(line for line in lines if line.startswith("xosc")).split()
    assert oscillator[oscillator.index("bosc") - 2] == "window"
    path = next(line for line in lines if line.startswith("xpath")).split()
    assert path[8:10] == ["ben_tdc", "bwindow"]
    assert "xdwindow window 0 0 vdd vdd bwindow sky130_fd_sc_hd__buf_2" in lines
    assert tran_max_step(settling) == behavioural.WINDOW_MAX_STEP
    assert any(line.startswith("bstephold") for line in lines)
    whole, _, _ = loop.loop_deck(CORNER, start, 4, 3, whole=True)
    assert tran_max_step(whole) == pytest.approx(loop.TOSC / loop.STEPS_PER_CYCLE)
    assert "vwindow" not in whole


def test_tdc_deck_window_is_an_option_whose_default_keeps_the_deck():
    plain = tdc.deck(CORNER)
    assert "vip ip_source 0 sin(" in plain and "vwindow" not in plain
    assert tran_max_step(plain) == pytest.approx(tdc.T_OSC / 50)
    windowed = tdc.deck(CORNER, window=True)
    assert "bip ip_source 0 v = " in windowed and "xconvi ip in i ib en_window vdd 0 cml2cmos" in windowed
    assert tran_max_step(windowed) == behavioural.WINDOW_MAX_STEP
    line = next(line for line in windowed.splitlines() if line.startswith("wrdata"))
    assert len(line.split()) - 2 == len(tdc.VECTORS)


def test_loop_logic_delay_follows_the_corner_and_fails_unknown():
    start = loop.Start(coarse=13, fine=42, kv=0.45e6, nq=11.9, set_quadrant=2, set_count=5)
    delays = {}
    for name in ("ss", "tt", "ff"):
        deck, _, _ = loop.loop_deck({**CORNER, "name": name}, start, 4, 2, whole=False)
        line = next(line for line in deck.splitlines() if "d_cosim" in line)
        delays[name] = float(line.split("delay=")[1].split()[0])
    # the dither code must leave the logic after the tdc's sampler clock, about 0.3 ns at tt
    assert delays["ss"] > delays["tt"] > delays["ff"] > 100e-12
    assert delays["tt"] == pytest.approx(270e-12)
    with pytest.raises(loop.LoopError):
        loop.loop_deck({**CORNER, "name": "nokit"}, start, 4, 2, whole=False)
