import re
from pathlib import Path

import numpy as np
import pytest

from bamquad import behavioural, tdc

T = tdc.T_OSC
QUAD = tdc.QUADRANT
CYCLES = tdc.CALIBRATION_CYCLES - tdc.SKIP


def ideal_ramp(step=6.5e-12, margin=3, delta=0.9e-12, lag=250e-12, paired=False, cycles=CYCLES):
    """An ideal tdc on the calibration's ramp: the sampler decides at ref + lag, the stop is the
    edge that ends that quadrant, the vernier reads margin codes when that edge comes at the
    sampling instant, and dither code d makes the reference d delta late. With paired codes every
    even code reads as the odd code above it, as the tdc bench's vernier nearly does."""
    offset = lag - margin * step
    edges = [(np.arange(cycles * 7 + 20) * T + k * QUAD, k) for k in range(4)]
    edge_times = np.concatenate([times for times, _ in edges])
    edge_index = np.concatenate([np.full(times.size, k) for times, k in edges])
    order = np.argsort(edge_times)
    edge_times, edge_index = edge_times[order], edge_index[order]
    dither = tdc.dither_codes(tdc.CALIBRATION_CYCLES)[tdc.SKIP:][:cycles]
    ref = 2 * T + np.arange(cycles) * (6 * T + tdc.CALIBRATION_WALK)
    quadrant, count = [], []
    for t in ref + dither * delta:
        last = edge_index[edge_times <= t + lag][-1]
        stop = edge_times[(edge_index == (last + 1) % 4) & (edge_times > t + lag)][0]
        quadrant.append(last)
        count.append(int(np.clip(np.floor((stop - t - offset) / step + 0.5), 0, tdc.CODES)))
    count = np.array(count)
    if paired:
        count = np.minimum(2 * (count // 2) + 1, tdc.CODES)
    return ref, np.array(quadrant), count, edge_times, edge_index, dither


def test_fit_reads_nq_step_delta_and_end_code():
    result = tdc.decode_fit(*ideal_ramp())
    assert result["nq_codes"] == pytest.approx(QUAD / 6.5e-12, rel=0.04)
    assert result["step_ps"] == pytest.approx(6.5, rel=0.04)
    assert result["delta_codes"] == pytest.approx(0.9 / 6.5, abs=0.04)
    assert result["offset_codes"] == pytest.approx(3, abs=0.6)


def test_fit_keeps_nq_with_paired_codes():
    # fitting the delay on the count, with each quadrant's end codes dropped, read 13.1 here
    result = tdc.decode_fit(*ideal_ramp(paired=True))
    assert result["nq_codes"] == pytest.approx(QUAD / 6.5e-12, rel=0.04)


def test_fit_sees_a_doubled_step_a_later_end_and_a_reversed_dither():
    assert tdc.decode_fit(*ideal_ramp(step=13e-12))["nq_codes"] == pytest.approx(QUAD / 13e-12, rel=0.1)
    assert tdc.decode_fit(*ideal_ramp(margin=6))["offset_codes"] == pytest.approx(6, abs=0.6)
    assert tdc.decode_fit(*ideal_ramp(delta=-0.9e-12))["delta_codes"] == pytest.approx(-0.9 / 6.5, abs=0.04)


def test_calibration_settings_round_to_the_logic_fields():
    result = tdc.decode_fit(*ideal_ramp())
    settings = tdc.logic_settings(result)
    assert settings["nq"] * 16 == int(settings["nq"] * 16)
    assert settings["seam"] == pytest.approx(-3, abs=0.6)


def test_fit_refuses_garbled_input():
    ref, quadrant, count, edge_times, edge_index, dither = ideal_ramp()
    with pytest.raises(tdc.TdcError):
        tdc.decode_fit(ref[:-1], quadrant, count, edge_times, edge_index, dither)
    with pytest.raises(tdc.TdcError, match="four quadrants"):
        tdc.decode_fit(ref, np.where(quadrant == 3, 2, quadrant), count, edge_times, edge_index, dither)
    with pytest.raises(tdc.TdcError, match="falls"):
        tdc.decode_fit(ref, quadrant, tdc.CODES - count, edge_times, edge_index, dither)
    with pytest.raises(tdc.TdcError, match="spread"):
        tdc.decode_fit(ref, quadrant, count, edge_times, edge_index, np.zeros_like(dither))
    with pytest.raises(tdc.TdcError):
        tdc.decode_fit(ref, quadrant, count, edge_times, edge_index, dither + 15)
    with pytest.raises(tdc.TdcError, match="missing"):
        tdc.calibration_settings({"time": np.linspace(0, 1e-8, 10), "ref": np.zeros(10)}, 1.8)


def test_scattered_words_are_told_from_thermometer_codes_and_an_edge_swap():
    assert not tdc.scattered([1, 1, 1, 0, 0, 0])
    assert not tdc.scattered([0] * 6) and not tdc.scattered([1] * 6)
    # the tt windowed calibration's read 46: the last one and the first zero changed places
    assert not tdc.scattered([1, 0, 1, 0, 0, 0])
    assert tdc.scattered([1, 0, 0, 1, 0, 0])
    assert tdc.scattered([0, 1, 1, 0, 0, 0])
    # the ss windowed calibration's power-up word, count 7, with no stop edge
    assert tdc.scattered([int(bit) for bit in "100000000111100000001001"])


def test_calibration_reads_skip_illegal_and_undecided_reads_and_refuse_scattered_words():
    found = {"quadrant": np.array([0, -1, 2, 3, 1]), "undecided": np.array([False, False, True, False, False]),
             "scattered": np.array([False, False, False, False, False])}
    assert tdc.calibration_reads(found).tolist() == [True, False, False, True, True]
    # an undecided or illegal read is left out before scattered words are counted
    found["scattered"] = np.array([False, True, True, False, False])
    assert tdc.calibration_reads(found).tolist() == [True, False, False, True, True]
    found["scattered"] = np.array([False, False, False, False, True])
    with pytest.raises(tdc.TdcError, match="1 of 3 reads hold a scattered vernier word"):
        tdc.calibration_reads(found)


# split calibration

WINDOW_CORNER = {"name": "tt", "vdd": 1.8, "temp": 27.0, "header": "header.spice", "netlist": "cells.spice",
                 "folder": Path(".")}


def deck_timing(text):
    """First reference edge, period and stop time of a tdc deck, and its dither code at each edge."""
    pulse = re.search(r"^vref ref_source 0 pulse\((.*)\)$", text, re.M).group(1).split()
    first, period = float(pulse[2]), float(pulse[6])
    stop = float(re.search(r"^tran 1p (\S+)", text, re.M).group(1))
    edges = first + np.arange(int(round((stop - first) / period))) * period
    codes = np.zeros(edges.size, int)
    for bit, points in re.findall(r"^vdither(\d) dither_source\d 0 pwl\((.*)\)$", text, re.M):
        points = np.array(points.split(), float).reshape(-1, 2)
        codes += (np.interp(edges, points[:, 0], points[:, 1]) > 0.9).astype(int) << int(bit)
    return edges, stop, codes


def ideal_waves(text, vdd=1.8, step=6.5e-12, margin=3, delta=0.9e-12, lag=251.3e-12, grid=4e-12):
    """Waves of an ideal tdc under a deck's reference and dither, its oscillator phases tied to the
    deck's time as the deck's sources are, each read held from 0.5 ns after its edge to the next.
    The lag keeps every read off a quadrant's end, where a tie would read either side."""
    edges, stop, codes = deck_timing(text)
    time = np.arange(0, stop, grid)
    waves = {"time": time}
    last = np.searchsorted(edges - 20e-12, time) - 1
    since = time - edges[np.maximum(last, 0)]
    high = np.clip((since + 20e-12) / 40e-12, 0, 1) - np.clip((since - tdc.REF_HIGH + 20e-12) / 40e-12, 0, 1)
    waves["ref"] = np.where(last >= 0, high, 0.0) * vdd
    for index, name in enumerate(tdc.PHASES):
        waves[name] = vdd / 2 * (1 + np.sin(2 * np.pi * (time - index * QUAD) / T))
    bits = {code: word for word, code in tdc.QUADRANT_CODES.items()}
    held = np.searchsorted(edges + 0.5e-9, time) - 1
    words = []
    for edge, code in zip(edges, codes):
        sampled = edge + code * delta + lag
        quarter = int(np.floor(sampled / QUAD)) % 4
        stop_edge = (np.floor(sampled / QUAD) + 1) * QUAD
        count = int(np.clip(np.floor((stop_edge - edge - code * delta - lag + margin * step) / step + 0.5), 0,
                            tdc.CODES))
        words.append(list(bits[quarter]) + [1] * count + [0] * (tdc.CODES - count))
    words = np.array(words)
    for column, name in enumerate(tdc.OUTPUTS):
        waves[name] = np.where(held >= 0, words[np.maximum(held, 0), column], 0) * vdd
    return waves


def test_pieces_read_every_edge_once_after_the_warm_up():
    pieces = tdc.calibration_pieces()
    assert [(edges.start, edges.stop) for edges in pieces] == [(0, 20), (18, 37), (35, 54)]
    reads = list(range(tdc.SKIP, pieces[0].stop))
    for before, edges in zip(pieces, pieces[1:]):
        assert edges.start == before.stop - tdc.SKIP
        reads += list(range(edges.start + tdc.SKIP, edges.stop))
    assert reads == list(range(tdc.SKIP, tdc.CALIBRATION_CYCLES))
    longer = tdc.calibration_pieces(pieces=4, warm_up=3)
    assert [(edges.start, edges.stop) for edges in longer] == [(0, 15), (12, 28), (25, 41), (38, 54)]
    with pytest.raises(tdc.TdcError):
        tdc.calibration_pieces(warm_up=1)
    with pytest.raises(tdc.TdcError):
        tdc.calibration_pieces(pieces=0)


def test_a_piece_meets_the_oscillator_at_the_whole_ramp_phase_and_dither_code():
    cycles, walk = tdc.CALIBRATION_CYCLES, tdc.CALIBRATION_WALK
    whole, whole_stop, whole_codes = deck_timing(tdc.deck(WINDOW_CORNER, cycles, walk, "whole", True))
    assert whole_stop == pytest.approx(whole[-1] + tdc.reference_period(walk, True))
    for edges in (range(18, 37), range(35, 54)):
        text = tdc.deck(WINDOW_CORNER, cycles, walk, "piece", True, edges)
        times, stop, codes = deck_timing(text)
        assert times.size == len(edges)
        assert times[0] == pytest.approx(tdc.FIRST_EDGE + edges.start * walk, abs=1e-15)
        # the same phase: whole oscillator periods apart, 32 for each edge skipped
        periods = (whole[edges.start:edges.stop] - times) / T
        assert periods == pytest.approx(np.full(times.size, edges.start * tdc.WINDOW_PERIODS), abs=1e-4)
        assert codes.tolist() == whole_codes[edges.start:edges.stop].tolist()
        # the window follows the reference, and its first edge, like the ramp's, has none
        opening = float(re.search(r"^vwindow window 0 pulse\(\S+ \S+ (\S+)", text, re.M).group(1))
        assert opening == pytest.approx(times[1] - behavioural.WINDOW_LEAD, abs=1e-14)
    with pytest.raises(tdc.TdcError):
        tdc.deck(WINDOW_CORNER, cycles, walk, "piece", True, range(40, 55))
    assert tdc.deck(WINDOW_CORNER, cycles, walk, "whole", True, range(cycles)) == \
        tdc.deck(WINDOW_CORNER, cycles, walk, "whole", True)


def fake_spice(monkeypatch, missing=()):
    """spice.run and read_wrdata for an ideal tdc under each deck that calibrate() runs."""
    decks = {}

    def run(deck, folder, name):
        decks[name] = deck
        return f"{tdc.spice.CPU_LINE} = 10.0\n"

    def read_wrdata(path, names):
        name = Path(path).stem
        if name not in decks or name in missing:
            raise tdc.spice.SimulationError(f"{path} was not written")
        return ideal_waves(decks[name])

    monkeypatch.setattr(tdc.spice, "run", run)
    monkeypatch.setattr(tdc.spice, "read_wrdata", read_wrdata)
    return decks


@pytest.mark.parametrize("window", [True, False])
def test_split_calibration_reads_as_the_whole_ramp(monkeypatch, window):
    decks = fake_spice(monkeypatch)
    pieces = tdc.CALIBRATION_PIECES
    whole = tdc.calibrate(WINDOW_CORNER, window)
    split = tdc.calibrate(WINDOW_CORNER, window, pieces=pieces)
    name = "tdc_calibrate_window" if window else "tdc_calibrate"
    assert sorted(decks) == [name] + [f"{name}_{k}" for k in range(pieces)]
    assert whole["cpu_s"] == 10.0 and split["cpu_s"] == 10.0 * pieces
    for key in ("nq", "seam", "reads"):
        assert split[key] == whole[key]
    # the runs sample their sines on grids of their own, which moves crossings by under a femtosecond
    assert split["step_ps"] == pytest.approx(whole["step_ps"], rel=1e-5)
    assert split["delta_codes"] == pytest.approx(whole["delta_codes"], abs=1e-5)
    assert whole["nq"] == pytest.approx(QUAD / 6.5e-12, abs=0.5)

    runs = [(ideal_waves(decks[f"{name}_{k}"]), edges) for k, edges in enumerate(tdc.calibration_pieces(pieces=pieces))]
    found, edge_times, _ = tdc.joined_reads(runs, 1.8, window=window)
    single, single_times, _ = tdc.joined_reads(ideal_waves(decks[name]), 1.8, window=window)
    assert found["quadrant"].tolist() == single["quadrant"].tolist()
    assert found["count"].tolist() == single["count"].tolist()
    assert found["ref"] == pytest.approx(single["ref"], abs=1e-15)
    assert np.all(np.diff(edge_times) > 0)


def test_split_calibration_fails_without_a_piece(monkeypatch):
    fake_spice(monkeypatch, missing=("tdc_calibrate_window_1",))
    with pytest.raises(tdc.spice.SimulationError, match="not written"):
        tdc.calibrate(WINDOW_CORNER, True, pieces=3)
    decks = fake_spice(monkeypatch)
    tdc.calibrate(WINDOW_CORNER, True, pieces=3)
    runs = [(ideal_waves(decks[f"tdc_calibrate_window_{k}"]), edges)
            for k, edges in enumerate(tdc.calibration_pieces(pieces=3))]
    with pytest.raises(tdc.TdcError, match="once"):
        tdc.joined_reads(runs[:1] + runs[2:], 1.8, window=True)
    with pytest.raises(tdc.TdcError, match="once"):
        tdc.joined_reads(runs[1:], 1.8, window=True)
    with pytest.raises(tdc.TdcError, match="once"):
        tdc.joined_reads(runs[:2], 1.8, window=True)
    # a piece without its warm-up leaves its first read out
    shorter = [(ideal_waves(tdc.deck(WINDOW_CORNER, tdc.CALIBRATION_CYCLES, tdc.CALIBRATION_WALK, "late", True,
                                     range(19, 37))), range(19, 37))]
    with pytest.raises(tdc.TdcError, match="once"):
        tdc.joined_reads(runs[:1] + shorter + runs[2:], 1.8, window=True)
