import numpy as np
import pytest

from bamquad import tdc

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
