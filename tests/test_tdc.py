import numpy as np
import pytest

from bamquad import tdc

T = tdc.T_OSC
QUAD = tdc.QUADRANT


def phase_edges(periods, shift=(0.0, 0.0, 0.0, 0.0)):
    """Rising edges of i, q, ib, qb, each moved by its shift."""
    times, index = [], []
    for k in range(4):
        edges = np.arange(periods) * T + k * QUAD + shift[k]
        times.append(edges)
        index.append(np.full(edges.size, k))
    times, index = np.concatenate(times), np.concatenate(index)
    order = np.argsort(times)
    return times[order], index[order]


def ramp(step=8e-12, codes=24, lag=250e-12, margin=3, shift=(0.0, 0.0, 0.0, 0.0), walk=3e-12, cycles=230,
         delta=0.0, dither=None):
    """An ideal tdc: the sampler decides at ref + lag, the stop is the edge that ends that quadrant,
    and the vernier reads margin codes when that edge comes at the sampling instant. With dither
    codes, the tdc's own reference comes code * delta late."""
    offset = lag - margin * step
    edge_times, edge_index = phase_edges(cycles + 8, shift)
    ref = 2 * T + np.arange(cycles) * (T + walk)
    late = np.zeros(cycles) if dither is None else np.asarray(dither) * delta
    quadrant, count = [], []
    for t in ref + late:
        last = edge_index[edge_times <= t + lag][-1]
        stop = edge_times[(edge_index == (last + 1) % 4) & (edge_times > t + lag)][0]
        quadrant.append(last)
        count.append(int(np.clip(np.floor((stop - t - offset) / step + 0.5), 0, codes)))
    return ref, np.array(quadrant), np.array(count), edge_times, edge_index


def test_known_step_and_codes_per_quadrant():
    result = tdc.characteristic(*ramp(step=8e-12), codes=24)
    assert result["step_ps"] == pytest.approx(8.0, rel=0.02)
    assert result["nq_codes"] == pytest.approx(QUAD / 8e-12, rel=0.02)
    assert result["range_quadrants"] == pytest.approx(24 * 8e-12 / QUAD, rel=0.02)
    assert abs(result["seam_gap_ps"]) < 3
    assert result["offset_codes"] == pytest.approx(3, abs=0.5)
    assert result["outliers"] == 0
    assert result["error_rms_ps"] == pytest.approx(8 / np.sqrt(12), rel=0.25)


def test_a_wrong_code_is_an_outlier():
    ref, quadrant, count, edge_times, edge_index = ramp()
    count = count.copy()
    count[100] = (count[100] + 8) % 20
    result = tdc.characteristic(ref, quadrant, count, edge_times, edge_index, codes=24)
    assert result["outliers"] == 1


def test_step_twice_as_large_is_seen():
    result = tdc.characteristic(*ramp(step=16e-12), codes=24)
    assert result["step_ps"] == pytest.approx(16.0, rel=0.02)


def test_known_seam_gap():
    # q rising 9 ps late widens quadrant 0: its codes decode 9 ps early
    result = tdc.characteristic(*ramp(shift=(0.0, 9e-12, 0.0, 0.0)), codes=24)
    assert abs(result["seam_gap_ps"]) == pytest.approx(9.0, abs=2.5)


def test_swapped_phases_break_the_characteristic():
    ref, quadrant, count, edge_times, edge_index = ramp()
    swapped = np.choose(edge_index, [2, 1, 0, 3])
    try:
        result = tdc.characteristic(ref, quadrant, count, edge_times, swapped, codes=24)
    except tdc.TdcError:
        return
    assert result["outliers"] > 0 or abs(result["seam_gap_ps"]) > QUAD * 1e12 / 2


def test_reversed_thermometer_raises():
    ref, quadrant, count, edge_times, edge_index = ramp()
    with pytest.raises(tdc.TdcError, match="falls"):
        tdc.characteristic(ref, quadrant, 24 - count, edge_times, edge_index, codes=24)


def test_clipped_codes_are_counted():
    result = tdc.characteristic(*ramp(margin=-2), codes=24)
    assert result["code_min"] == 0
    assert result["clipped"] > 0


@pytest.mark.parametrize("values, worst", [([3.0, -5.0, 1.0], -5.0), ([-5.0, 3.0, 1.0], -5.0), ([5.0, -3.0], 5.0)])
def test_worst_keeps_sign_in_either_order(values, worst):
    assert tdc.worst(values) == worst


def test_garbled_inputs_raise():
    ref, quadrant, count, edge_times, edge_index = ramp()
    with pytest.raises(tdc.TdcError):
        tdc.characteristic(ref[:-1], quadrant, count, edge_times, edge_index)
    with pytest.raises(tdc.TdcError):
        tdc.characteristic(ref, quadrant, count + 30, edge_times, edge_index, codes=24)
    with pytest.raises(tdc.TdcError):
        tdc.characteristic(ref, np.where(quadrant == 2, 5, quadrant), count, edge_times, edge_index, codes=24)
    with pytest.raises(tdc.TdcError):
        tdc.characteristic(ref[quadrant == 1], quadrant[quadrant == 1], count[quadrant == 1], edge_times, edge_index)
    with pytest.raises(tdc.TdcError):
        tdc.stop_delays(np.array([]), np.array([]), edge_times, edge_index)


def square(time, edges, high, vdd):
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + high)] = vdd
    return value


def test_sample_reads_the_contract():
    vdd = 1.8
    time = np.arange(0, 12 * tdc.REF_PERIOD, 1e-12)
    edges = 1e-9 + np.arange(10) * tdc.REF_PERIOD
    waves = {"ref": square(time, edges, 1e-9, vdd)}
    codes = {"q3": 0, "q2": 0, "q1": 1, "q0": 0}
    for name in tdc.OUTPUTS[:4]:
        waves[name] = np.full(time.size, codes[name] * vdd)
    for k in range(tdc.CODES):
        waves[f"v{k}"] = np.full(time.size, vdd if k < 7 else 0.0)
    waves["v10"] = np.full(time.size, vdd)
    found = tdc.sample(time, waves, vdd)
    assert np.all(found["quadrant"] == 1)
    assert np.all(found["count"] == 8)
    assert np.all(found["bubble"])
    waves["v10"] = np.zeros(time.size)
    waves["v7"] = np.full(time.size, 0.5 * vdd)
    tie = tdc.sample(time, waves, vdd)
    assert np.all(tie["tie"]) and not np.any(tie["undecided"])
    assert np.all(tie["count"] == 7)
    waves["v9"] = np.full(time.size, 0.5 * vdd)
    assert np.all(tdc.sample(time, waves, vdd)["undecided"])
    waves["v9"] = np.zeros(time.size)
    waves["q2"] = np.full(time.size, vdd)
    assert np.all(tdc.sample(time, waves, vdd)["quadrant"] == -1)
    waves["q1"] = waves["q2"] = np.zeros(time.size)
    assert np.all(tdc.sample(time, waves, vdd)["quadrant"] == -1)
    waves["q1"] = np.full(time.size, 0.5 * vdd)
    assert np.all(tdc.sample(time, waves, vdd)["undecided"])
    del waves["v3"]
    with pytest.raises(tdc.TdcError, match="v3"):
        tdc.sample(time, waves, vdd)


def test_power_scales_the_cycle_energy_to_the_reference():
    vdd, first, period = 1.8, 3e-9, tdc.REF_PERIOD
    time = np.linspace(0, 20e-9, 20001)
    current = np.where(time > first, -2e-3, -1e-3)
    power = tdc.power_at_reference(time, current, vdd, first, period)
    assert power == pytest.approx(vdd * (1e-3 + 1e-3 * period * 100e6), rel=1e-3)
    with pytest.raises(tdc.TdcError):
        tdc.power_at_reference(time[:2], current[:2], vdd, first, period)


def test_logic_settings_take_nq_and_minus_the_end_code():
    result = tdc.characteristic(*ramp(step=8e-12, margin=3), codes=24)
    settings = tdc.logic_settings(result)
    assert settings["nq"] == pytest.approx(QUAD / 8e-12, abs=0.25)
    assert settings["seam"] == pytest.approx(-3, abs=0.4)
    assert settings["nq"] * 16 == int(settings["nq"] * 16)
    assert settings["seam"] * 16 == int(settings["seam"] * 16)
    assert settings["step_ps"] == pytest.approx(8.0, rel=0.02)


def test_logic_settings_follow_a_later_start():
    early = tdc.logic_settings(tdc.characteristic(*ramp(margin=2), codes=24))
    late = tdc.logic_settings(tdc.characteristic(*ramp(margin=6), codes=24))
    assert late["seam"] - early["seam"] == pytest.approx(-4, abs=0.5)


def test_a_short_coarse_ramp_keeps_the_end_code():
    # the calibration ramp: a few samples a quadrant, the walk two steps long
    result = tdc.characteristic(*ramp(step=8e-12, margin=4, walk=14.7e-12, cycles=24), codes=24)
    assert result["offset_codes"] == pytest.approx(4, abs=0.5)
    assert result["step_ps"] == pytest.approx(8.0, rel=0.08)


def test_logic_settings_refuse_what_the_logic_cannot_hold():
    # Nq 19.5 codes fits the 9-bit field, up to 31.94; 39 codes does not
    result = tdc.characteristic(*ramp(step=4e-12, margin=3), codes=24)
    assert tdc.logic_settings(result)["nq"] == pytest.approx(QUAD / 4e-12, abs=0.25)
    result = tdc.characteristic(*ramp(step=2e-12, codes=48, margin=3), codes=48)
    with pytest.raises(tdc.TdcError, match="Nq"):
        tdc.logic_settings(result)
    result = tdc.characteristic(*ramp(step=8e-12, margin=3), codes=24)
    with pytest.raises(tdc.TdcError, match="seam"):
        tdc.logic_settings(dict(result, offset_codes=9.0))
    with pytest.raises(tdc.TdcError):
        tdc.logic_settings(dict(result, nq_codes=float("nan")))


def test_dither_delay_is_fitted_in_codes():
    dither = tdc.dither_codes(230)
    result = tdc.characteristic(*ramp(step=8e-12, delta=1.2e-12, dither=dither), codes=24, dither=dither)
    assert result["delta_codes"] == pytest.approx(0.15, abs=0.02)
    assert result["dither_span_steps"] == pytest.approx(1.05, abs=0.1)
    assert result["step_ps"] == pytest.approx(8.0, rel=0.02)
    assert result["offset_codes"] == pytest.approx(3, abs=0.5)


def test_dither_twice_as_large_and_reversed_are_seen():
    dither = tdc.dither_codes(230)
    double = tdc.characteristic(*ramp(step=8e-12, delta=2.4e-12, dither=dither), codes=24, dither=dither)
    assert double["delta_codes"] == pytest.approx(0.30, abs=0.03)
    early = tdc.characteristic(*ramp(step=8e-12, delta=-1.2e-12, dither=dither), codes=24, dither=dither)
    assert early["delta_codes"] == pytest.approx(-0.15, abs=0.02)


def test_dither_codes_must_fit_the_edges():
    dither = tdc.dither_codes(230)
    arrays = ramp(delta=1.2e-12, dither=dither)
    with pytest.raises(tdc.TdcError):
        tdc.characteristic(*arrays, codes=24, dither=dither[:-1])
    with pytest.raises(tdc.TdcError):
        tdc.characteristic(*arrays, codes=24, dither=dither + 1)
    with pytest.raises(tdc.TdcError, match="spread"):
        tdc.characteristic(*arrays, codes=24, dither=np.zeros(230))


def test_cycle_codes_follow_the_reference_edges():
    codes = tdc.dither_codes(10)
    edges = tdc.FIRST_EDGE + 100e-12 + np.array([2, 3, 7]) * tdc.REF_PERIOD
    assert list(tdc.cycle_codes(edges, codes)) == [codes[2], codes[3], codes[7]]
    with pytest.raises(tdc.TdcError):
        tdc.cycle_codes(edges + 5 * tdc.REF_PERIOD, codes)


def test_dither_sources_hold_each_code_from_the_falling_edge_before():
    vdd, period = 1.8, tdc.REF_PERIOD
    lines = tdc.dither_sources([5, 10, 0], vdd, period).splitlines()
    sources = {line.split()[0]: line for line in lines if line.startswith("vdither")}
    assert set(sources) == {"vdither3", "vdither2", "vdither1", "vdither0"}

    def levels(name):
        numbers = [float(x) for x in sources[name].split("pwl(")[1].rstrip(")").split()]
        return numbers[1::2], numbers[0::2]

    values, times = levels("vdither0")
    assert values == [vdd, vdd, 0.0, 0.0, 0.0]
    assert times[1] == pytest.approx(tdc.FIRST_EDGE + tdc.REF_HIGH + 200e-12)
    assert times[3] == pytest.approx(tdc.FIRST_EDGE + period + tdc.REF_HIGH + 200e-12)
    assert levels("vdither1")[0] == [0.0, 0.0, vdd, vdd, 0.0]
    assert levels("vdither3")[0] == [0.0, 0.0, vdd, vdd, 0.0]


def delayed_reference(delta, cycles=30, base=80e-12, vdd=1.8, drop=None):
    """Bench reference and the tdc's delayed reference for the bench's dither codes."""
    codes = tdc.dither_codes(cycles)
    time = np.arange(0, tdc.FIRST_EDGE + cycles * tdc.REF_PERIOD, 1e-12)
    edges = tdc.FIRST_EDGE + np.arange(cycles) * tdc.REF_PERIOD
    late = edges + base + delta * codes
    if drop is not None:
        late = np.delete(late, drop)
    return time, square(time, edges, tdc.REF_HIGH, vdd), square(time, late, tdc.REF_HIGH, vdd), codes


def test_dither_delay_reads_a_known_delta():
    time, ref, refd, codes = delayed_reference(1.2e-12)
    assert tdc.dither_delay(time, ref, refd, codes, 1.8) == pytest.approx(1.2e-12, rel=0.02)
    time, ref, refd, codes = delayed_reference(2.4e-12)
    assert tdc.dither_delay(time, ref, refd, codes, 1.8) == pytest.approx(2.4e-12, rel=0.02)
    time, ref, refd, codes = delayed_reference(-1.2e-12)
    assert tdc.dither_delay(time, ref, refd, codes, 1.8) == pytest.approx(-1.2e-12, rel=0.02)


def test_dither_delay_refuses_missing_edges_and_codes():
    time, ref, refd, codes = delayed_reference(1.2e-12, drop=10)
    with pytest.raises(tdc.TdcError, match="missing"):
        tdc.dither_delay(time, ref, refd, codes, 1.8)
    time, ref, refd, codes = delayed_reference(1.2e-12)
    with pytest.raises(tdc.TdcError):
        tdc.dither_delay(time, ref, np.zeros_like(refd), codes, 1.8)
    with pytest.raises(tdc.TdcError, match="spread"):
        tdc.dither_delay(time, ref, refd, np.zeros_like(codes), 1.8)


def decoded_ramp(reads=120, walk=3.0e-12, nq=10, seam=-3):
    """Reads of an ideal tdc with whole-code Nq over more than one period: the decoded phase
    (q + 1) Nq - r - seam is the interval in codes, rounded down."""
    interval = 5e-12 + np.arange(reads) * walk
    position = np.floor(interval / (QUAD / nq)).astype(int)
    quadrant = (position // nq) % 4
    count = (quadrant + 1) * nq - seam - position % (4 * nq)
    return interval, quadrant, count, np.zeros(reads, bool), nq, seam, QUAD / nq


def first_seam(quadrant):
    return int(np.nonzero(np.diff(quadrant))[0][0]) + 1


def test_monotonic_passes_a_known_characteristic():
    interval, quadrant, count, undecided, nq, seam, step = decoded_ramp()
    assert np.unique(quadrant).size == 4 and np.ptp(interval) > T
    result = tdc.monotonic(interval, quadrant, count, undecided, nq, seam, step)
    assert result["monotonic"] == 1
    assert result["fall_codes"] == 0 and result["seam_fall_codes"] == 0
    assert result["spacing_steps"] == pytest.approx(3.0 / 7.8125, rel=1e-6)
    shuffled = np.random.default_rng(1).permutation(interval.size)
    again = tdc.monotonic(interval[shuffled], quadrant[shuffled], count[shuffled], undecided, nq, seam, step)
    assert again["monotonic"] == 1


def test_monotonic_fails_a_one_code_fall_inside_a_quadrant():
    interval, quadrant, count, undecided, nq, seam, step = decoded_ramp()
    same = np.nonzero((np.diff(count) == 0) & (np.diff(quadrant) == 0))[0][3] + 1
    count = count.copy()
    count[same] += 1
    result = tdc.monotonic(interval, quadrant, count, undecided, nq, seam, step)
    assert result["monotonic"] == 0
    assert result["fall_codes"] == 1


@pytest.mark.parametrize("fall, passes", [(1, 1), (2, 0)])
def test_monotonic_allows_one_code_at_a_seam_only(fall, passes):
    interval, quadrant, count, undecided, nq, seam, step = decoded_ramp()
    index = first_seam(quadrant)
    decoded = (quadrant + 1) * nq - count - seam
    count = count.copy()
    count[index] += decoded[index] - decoded[index - 1] + fall
    result = tdc.monotonic(interval, quadrant, count, undecided, nq, seam, step)
    assert result["seam_fall_codes"] == fall
    assert result["monotonic"] == passes


def test_monotonic_fails_a_quadrant_read_backwards():
    interval, quadrant, count, undecided, nq, seam, step = decoded_ramp()
    index = first_seam(quadrant) + 2
    quadrant = quadrant.copy()
    quadrant[index] -= 1
    assert tdc.monotonic(interval, quadrant, count, undecided, nq, seam, step)["monotonic"] == 0


def test_monotonic_fails_illegal_undecided_and_coarse_ramps():
    interval, quadrant, count, undecided, nq, seam, step = decoded_ramp()
    illegal = quadrant.copy()
    illegal[40] = -1
    assert tdc.monotonic(interval, illegal, count, undecided, nq, seam, step)["monotonic"] == 0
    late = undecided.copy()
    late[40] = True
    assert tdc.monotonic(interval, quadrant, count, late, nq, seam, step)["monotonic"] == 0
    coarse = tdc.monotonic(*decoded_ramp(reads=40, walk=8.5e-12))
    assert coarse["spacing_steps"] > 1 and coarse["monotonic"] == 0


def test_monotonic_refuses_garbled_input():
    interval, quadrant, count, undecided, nq, seam, step = decoded_ramp()
    with pytest.raises(tdc.TdcError):
        tdc.monotonic(interval[:-1], quadrant, count, undecided, nq, seam, step)
    with pytest.raises(tdc.TdcError):
        tdc.monotonic(np.where(count == 5, np.nan, interval), quadrant, count, undecided, nq, seam, step)
    with pytest.raises(tdc.TdcError):
        tdc.monotonic(interval, quadrant + 2, count, undecided, nq, seam, step)
    with pytest.raises(tdc.TdcError):
        tdc.monotonic(interval, quadrant, count + 30, undecided, nq, seam, step)
    with pytest.raises(tdc.TdcError):
        tdc.monotonic(interval, quadrant, count, undecided, float("nan"), seam, step)
    with pytest.raises(tdc.TdcError):
        tdc.monotonic(interval[:4], quadrant[:4], count[:4], undecided[:4], nq, seam, step)


def test_intervals_follow_the_delayed_reference():
    vdd = 1.8
    time = np.arange(0, 40e-9, 0.5e-12)
    i_rise = np.arange(0, 45e-9, T)
    edge_times = np.sort(np.concatenate([i_rise + k * QUAD for k in range(4)]))
    edge_index = np.resize(np.arange(4), edge_times.size)
    ref = 1e-9 + np.arange(10) * (11 * T + 4e-12)
    refd = square(time, ref + 130e-12, 1e-9, vdd)
    got = tdc.intervals(time, refd, edge_times, edge_index, ref, vdd)
    want = (ref + 130e-12) - T * np.floor((ref + 130e-12) / T)
    assert np.allclose(got - got[0], want - want[0], atol=1e-12)
    assert np.allclose(np.diff(got), 4e-12, atol=1e-12)
    with pytest.raises(tdc.TdcError):
        tdc.intervals(time, np.zeros_like(time), edge_times, edge_index, ref, vdd)


def test_dither_codes_step_down_over_thirds():
    codes = tdc.dither_codes(tdc.CYCLES)
    assert codes.size == tdc.CYCLES and codes[0] == 14 and codes[-1] == 0
    assert set(codes) == {14, 7, 0} and np.all(np.diff(codes) <= 0)


def test_repeated_time_points_are_dropped_and_a_backward_time_fails():
    data = {"time": np.array([0.0, 1e-12, 1e-12, 2e-12, 3e-12]), "ref": np.array([0.0, 1.0, 2.0, 3.0, 4.0])}
    kept = tdc.increasing(data)
    assert list(kept["time"]) == [0.0, 1e-12, 2e-12, 3e-12]
    assert list(kept["ref"]) == [0.0, 1.0, 3.0, 4.0]
    with pytest.raises(tdc.TdcError):
        tdc.increasing({"time": np.array([0.0, 2e-12, 1e-12]), "ref": np.zeros(3)})
    with pytest.raises(tdc.TdcError):
        tdc.increasing({"time": np.array([0.0]), "ref": np.zeros(1)})


def test_every_record_reads_its_own_quadrant():
    for quadrant in range(4):
        bits = tuple(int(3 - k == quadrant) for k in range(4))
        assert tdc.QUADRANT_CODES[bits] == quadrant
    assert len(tdc.QUADRANT_CODES) == 4


def closed(interval, quadrant):
    """Reads 0.5 ps apart after the given ones to the end of the period, in the last quadrant given
    and then, over the last 5 ps, in the first, so that the ramp closes on itself."""
    filler = np.arange(interval.max() + 0.5e-12, T - 0.25e-12, 0.5e-12)
    return (np.r_[interval, filler],
            np.r_[quadrant, np.where(filler < T - 5e-12, quadrant[-1], quadrant[0])])


def test_seam_spacing_is_the_widest_gap_across_a_change():
    interval, quadrant = closed(np.array([0.0, 4.0, 5.0, 9.0, 13.0, 14.5]) * 1e-12, np.array([0, 0, 1, 1, 1, 2]))
    undecided = np.zeros(interval.size, bool)
    assert tdc.seam_spacing(interval, quadrant, undecided, 4e-12) == pytest.approx(1.5 / 4)
    # order of the reads does not matter, a second lap counts with the first, and a twice larger
    # step halves the figure
    shuffled = np.random.default_rng(1).permutation(interval.size)
    assert tdc.seam_spacing(interval[shuffled], quadrant[shuffled], undecided, 8e-12) == pytest.approx(1.5 / 8)
    lapped = np.r_[interval, T + 4.5e-12]
    assert tdc.seam_spacing(lapped, np.r_[quadrant, 0], np.r_[undecided, False], 4e-12) == pytest.approx(1.5 / 4)
    # a seam at the period's start is not lost
    assert tdc.seam_spacing(interval + T - 2e-12, quadrant, undecided, 4e-12) == pytest.approx(1.5 / 4)
    # an illegal read in the gap is skipped, so the gap it hid counts
    quadrant_illegal = quadrant.copy()
    quadrant_illegal[2] = -1
    assert tdc.seam_spacing(interval, quadrant_illegal, undecided, 4e-12) == pytest.approx(5.0 / 4)


def test_seam_spacing_refuses_garbled_input():
    interval = np.arange(6) * 1e-12
    with pytest.raises(tdc.TdcError, match="no seam"):
        tdc.seam_spacing(interval, np.zeros(6, int), np.zeros(6, bool), 4e-12)
    with pytest.raises(tdc.TdcError, match="legal"):
        tdc.seam_spacing(interval, np.r_[0, -1, -1, -1, -1, -1], np.zeros(6, bool), 4e-12)
    with pytest.raises(tdc.TdcError):
        tdc.seam_spacing(interval[:-1], np.r_[0, 0, 0, 1, 1, 1], np.zeros(6, bool), 4e-12)
    with pytest.raises(tdc.TdcError):
        tdc.seam_spacing(interval, np.r_[0, 0, 0, 1, 1, 1], np.zeros(6, bool), 0.0)


def test_seam_targets_split_each_seam_below_the_spacing():
    interval, quadrant = closed(np.array([0.0, 4.0, 8.0, 26.0, 30.0, 34.0]) * 1e-12, np.array([0, 0, 1, 1, 2, 2]))
    targets = tdc.seam_targets(interval, quadrant, np.zeros(interval.size, bool), 5e-12, spacing=0.25)
    # gaps of 4 ps at 1.25 ps at most: four pieces, three reads each
    assert targets * 1e12 == pytest.approx([5, 6, 7, 27, 28, 29])
    joined = np.r_[interval, targets]
    every = np.r_[quadrant, np.where(targets < 6.5e-12, 0, np.where(targets < 20e-12, 1, 2))]
    assert tdc.seam_spacing(joined, every, np.zeros(joined.size, bool), 5e-12) <= 0.25


def test_seam_targets_split_every_change_of_a_seam_read_twice():
    interval, quadrant = closed(np.array([0.0, 4.0, 5.0, 9.0, 30.0]) * 1e-12, np.array([0, 1, 0, 1, 1]))
    targets = tdc.seam_targets(interval, quadrant, np.zeros(interval.size, bool), 8e-12, spacing=0.25)
    # 4 ps gaps in pieces of 2 ps at most, and the 1 ps gap left whole
    assert targets * 1e12 == pytest.approx([2, 7])


def test_seam_edges_put_each_clock_on_its_target():
    lead, i_edge = 0.31e-9, 0.123e-9
    targets = np.array([70e-12, 10e-12, 300e-12, 150e-12]) + 2 * tdc.T_OSC
    edges = tdc.seam_edges(targets, lead, i_edge)
    assert edges.size == targets.size + tdc.SKIP
    phase = (edges + lead - i_edge) % tdc.T_OSC
    assert np.sort(phase[tdc.SKIP:]) == pytest.approx(np.sort(targets % tdc.T_OSC), abs=1e-15)
    slots = edges - tdc.FIRST_EDGE - np.arange(edges.size) * tdc.PERIODS * tdc.T_OSC
    assert np.all(np.diff(slots) > -1e-18) and np.all((slots > -1e-18) & (slots < tdc.T_OSC))
    with pytest.raises(tdc.TdcError):
        tdc.seam_edges([], lead, i_edge)
    with pytest.raises(tdc.TdcError):
        tdc.seam_edges(targets, np.nan, i_edge)


def test_reference_points_follow_the_edges():
    points = tdc.reference_points([1e-9, 5e-9], 1.8).split()
    values = np.array(points, float).reshape(-1, 2)
    assert values[1:, 0] == pytest.approx([1e-9, 1.1e-9, 1e-9 + tdc.REF_HIGH, 1.1e-9 + tdc.REF_HIGH,
                                           5e-9, 5.1e-9, 5e-9 + tdc.REF_HIGH, 5.1e-9 + tdc.REF_HIGH])
    with pytest.raises(tdc.TdcError):
        tdc.reference_points([5e-9, 1e-9], 1.8)
    with pytest.raises(tdc.TdcError):
        tdc.reference_points([1e-9, 2e-9], 1.8)


def ramp_wave(time, rises, falls, vdd):
    """A wave rising over 10 ps at each rise and falling at each fall."""
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        value += np.clip((time - rise) / 10e-12, 0, 1) - np.clip((time - fall) / 10e-12, 0, 1)
    return vdd * value


def gate_waves(reads, vdd=1.8):
    """Sampler clocks every 2 ns; in each read the listed gates pulse, each with its delayed edge
    and its two decisions at given times after the clock."""
    time = np.arange(0, 2e-9 * (len(reads) + 1), 1e-12)
    clocks = 0.5e-9 + np.arange(len(reads) + 1) * 2e-9
    waves = {"time": time, "sclk": ramp_wave(time, clocks, clocks + 1e-9, vdd)}
    events = {name: ([], []) for name in tdc.GATES + tdc.DELAYED + tdc.DECISIONS}
    for clock, read in zip(clocks, reads):
        for gate, delayed, decision in read:
            edge = tdc.DELAYED[tdc.GATES.index(gate)]
            events[edge][0].append(clock + delayed)
            events[edge][1].append(clock + delayed + 80e-12)
            pulse = clock + max(delayed, decision) + 30e-12
            events[gate][0].append(pulse)
            events[gate][1].append(pulse + 100e-12)
            for feed in tdc.GATE_FEEDS[gate]:
                if clock + decision not in events[feed][0]:
                    events[feed][0].append(clock + decision)
                    events[feed][1].append(clock + 1.2e-9)
    for name, (rises, falls) in events.items():
        order = np.argsort(rises)
        waves[name] = ramp_wave(time, np.asarray(rises)[order], np.asarray(falls)[order], vdd)
    return waves


def test_gate_margin_is_the_delayed_edge_after_the_decision():
    waves = gate_waves([[("h1", 400e-12, 200e-12)], [("h2", 450e-12, 150e-12)]])
    timing = tdc.gate_timing(waves["time"], waves, 1.8)
    assert timing["margin"][:2] * 1e12 == pytest.approx([200, 300], abs=0.5)
    assert list(timing["gates"][:2]) == [1, 1]


def test_a_late_decision_gives_a_negative_margin_in_either_order():
    late, early = ("h3", 300e-12, 340e-12), ("h0", 400e-12, 250e-12)
    for reads in ([[late], [early]], [[early], [late]]):
        waves = gate_waves(reads)
        margins = tdc.gate_timing(waves["time"], waves, 1.8)["margin"]
        assert np.nanmin(margins) * 1e12 == pytest.approx(-40, abs=0.5)


def test_a_second_gate_is_counted_and_the_first_gives_the_margin():
    waves = gate_waves([[("h1", 400e-12, 200e-12), ("h2", 478e-12, 200e-12)], [], [("h0", 400e-12, 380e-12)]])
    timing = tdc.gate_timing(waves["time"], waves, 1.8)
    assert list(timing["gates"][:3]) == [2, 0, 1]
    assert timing["margin"][0] * 1e12 == pytest.approx(200, abs=0.5)
    assert np.isnan(timing["margin"][1])
    assert timing["margin"][2] * 1e12 == pytest.approx(20, abs=0.5)


def test_gate_timing_refuses_missing_waves_and_a_pulse_without_its_decision():
    waves = gate_waves([[("h1", 400e-12, 200e-12)]])
    broken = dict(waves)
    del broken["pd2"]
    with pytest.raises(tdc.TdcError, match="pd2"):
        tdc.gate_timing(waves["time"], broken, 1.8)
    broken = dict(waves)
    broken["hi"] = np.zeros_like(waves["time"])
    with pytest.raises(tdc.TdcError, match="h1"):
        tdc.gate_timing(waves["time"], broken, 1.8)


def test_interval_origin_is_the_edge_the_intervals_count_from():
    clock = 5e-9 + np.arange(8) * 3.4e-9
    interval = (clock - 0.2e-9) % T + np.arange(8) * T
    assert tdc.interval_origin(clock, interval) == pytest.approx(0.2e-9 % T, abs=1e-16)
    # edges on either side of the period's start average to it, not to half a period
    spread = interval + np.where(np.arange(8) % 2, 0.1e-12, -0.1e-12)
    origin = tdc.interval_origin(clock, (clock - T + 0.0) % T + (spread - interval))
    assert min(origin, T - origin) < 0.01e-12
    with pytest.raises(tdc.TdcError):
        tdc.interval_origin(clock, interval[:-1])
    with pytest.raises(tdc.TdcError):
        tdc.interval_origin(clock, np.full(8, np.nan))


def test_sampler_lead_takes_the_code_zero_reads():
    vdd = 1.8
    time = np.arange(0, 40e-9, 1e-12)
    edges = 3e-9 + np.arange(9) * 3.4e-9
    codes = np.array([14, 14, 14, 7, 7, 7, 0, 0, 0])
    late = edges + 0.45e-9 + codes * 1e-12
    waves = {"time": time, "sclk": square(time, late, 1e-9, vdd)}
    assert tdc.sampler_lead(waves, vdd, edges, codes) == pytest.approx(0.45e-9, abs=1e-12)
    assert tdc.sampler_lead(waves, vdd, edges, codes[::-1]) == pytest.approx(0.464e-9, abs=1e-12)
    with pytest.raises(tdc.TdcError):
        tdc.sampler_lead(waves, vdd, edges, np.full(9, 7))
    with pytest.raises(tdc.TdcError):
        tdc.sampler_lead(waves, vdd, np.r_[edges[:-1], 39.5e-9], codes)
