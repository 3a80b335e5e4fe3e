import numpy as np
import pytest

from bamquad import tdc, tdc_history


def reads(after_high, after_low, quadrant=2):
    counts = []
    for high, low in zip(after_high, after_low):
        counts += [4, high, 12, low]
    return np.full(len(counts), quadrant), np.array(counts)


def test_offsets_put_each_test_after_a_read_above_and_one_below():
    sequence = tdc_history.offsets([1e-12, 2e-12], 25e-12)
    assert sequence[:tdc.SKIP].tolist() == [0.0] * tdc.SKIP
    assert sequence[tdc.SKIP:].tolist() == [25e-12, 1e-12, -25e-12, 1e-12, 25e-12, 2e-12, -25e-12, 2e-12]


def test_no_memory_reads_no_shift():
    quadrants, counts = reads([9, 8, 7], [9, 8, 7])
    assert tdc_history.shifts(quadrants, counts, [0, 1, 2]).tolist() == [0, 0, 0]


def test_shift_has_the_sign_of_the_read_before():
    quadrants, counts = reads([8, 8, 7], [9, 8, 8])
    assert tdc_history.shifts(quadrants, counts, [0, 1, 2]).tolist() == [1, 0, 1]
    quadrants, counts = reads([9, 8, 8], [8, 8, 7])
    assert tdc_history.shifts(quadrants, counts, [0, 1, 2]).tolist() == [-1, 0, -1]


def test_missing_read_fails():
    quadrants, counts = reads([9, 8], [9, 8])
    with pytest.raises(tdc_history.HistoryError):
        tdc_history.shifts(quadrants[:-1], counts[:-1], [0, 1])


def test_split_or_illegal_quadrant_fails():
    quadrants, counts = reads([9, 8], [9, 8])
    quadrants[3] = 1
    with pytest.raises(tdc_history.HistoryError):
        tdc_history.shifts(quadrants, counts, [0, 1])
    quadrants, counts = reads([9, 8], [9, 8], quadrant=-1)
    with pytest.raises(tdc_history.HistoryError):
        tdc_history.shifts(quadrants, counts, [0, 1])


def test_reference_edges_at_their_times():
    line = tdc_history.reference([3e-9, 6.5e-9], 1.8)
    assert line.startswith("vref ref_source 0 pwl(0 0 2.950000e-09 0 3.050000e-09 1.8")
    assert "6.450000e-09 0 6.550000e-09 1.8" in line


def test_deck_moves_edges_and_holds_dither(tmp_path):
    corner = {"name": "tt", "vdd": 1.8, "header": str(tmp_path / "h.spice"), "netlist": str(tmp_path / "n.spice")}
    text = tdc_history.deck(corner, tdc_history.offsets([0.0], 25e-12))
    assert "pulse(" not in text.split("vref", 1)[1].split("\n", 1)[0]
    assert text.count("dither_source0 0 0") == 1
    edge = tdc.FIRST_EDGE + (tdc.SKIP) * tdc_history.PERIOD + 25e-12
    assert f"{edge + tdc_history.EDGE / 2:.6e} 1.8" in text
