import numpy as np
import pytest

from bamquad import control, loop


def test_quadrants_follow_i_and_q():
    assert [loop.quadrant(i, q) for i, q in ((1, 0), (1, 1), (0, 1), (0, 0))] == [0, 1, 2, 3]


def test_vernier_count_filters_a_single_bubble():
    assert loop.vernier_count([1, 1, 1, 0, 0, 0]) == 3
    assert loop.vernier_count([1, 0, 1, 1, 0, 0]) == 4
    assert loop.vernier_count([0, 0, 0, 0]) == 0


def test_decoded_phase_moves_down_with_the_count():
    nq = 12.0
    early = loop.decoded_phase([1, 1, 0, 0], [1, 1, 0, 0, 0], nq, 0.0)
    late = loop.decoded_phase([1, 1, 0, 0], [1, 1, 1, 1, 0], nq, 0.0)
    assert early == pytest.approx(2 * nq - 2)
    assert late == pytest.approx(2 * nq - 4)


def test_start_set_point_is_the_nearest_mid_quadrant_boundary_past_the_least_start():
    nq, seam = 11.375, -4.25
    cycle = 4 * nq
    for phase in (0.0, 5.3, 17.0, 30.2, 44.9):
        quarter, count, distance = loop.start_set_point(phase, nq, seam, 17.0)
        point = loop.boundary_phase(quarter, count, nq, seam)
        assert abs(point - (quarter + 0.5) * nq) <= loop.MID_SPAN + 0.5 + 1e-9
        assert distance == pytest.approx(abs((phase - point + cycle / 2) % cycle - cycle / 2))
        # boundaries lie a code apart within a quadrant, with a gap of nq - 2 MID_SPAN between quadrants
        assert 17.0 <= distance < 17.0 + nq - 2 * loop.MID_SPAN
    # no boundary reaches half a cycle and a bit, so the furthest is taken
    assert loop.start_set_point(3.0, nq, seam, 40.0)[2] < 2 * nq + 0.5


def test_choose_band_takes_the_fine_code_nearest_mid_scale_in_both_orders():
    low = {(12, 16): 3.215e9, (12, 48): 3.199e9}
    high = {(13, 16): 3.206e9, (13, 48): 3.190e9}
    for found in ({**low, **high}, {**high, **low}):
        coarse, fine, kv = loop.choose_band(found)
        assert coarse == 13
        assert fine == 28
        assert kv == pytest.approx(0.5e6)


def test_choose_band_fails_without_both_fine_codes_or_with_a_wrong_sign():
    with pytest.raises(loop.LoopError):
        loop.choose_band({(12, 16): 3.2e9})
    with pytest.raises(loop.LoopError):
        loop.choose_band({(12, 16): 3.19e9, (12, 48): 3.21e9})


def test_garbled_vernier_fails():
    with pytest.raises(loop.LoopError):
        loop.vernier_count([1, 2, 0])


def test_boundary_lies_half_a_code_off_the_counts():
    nq, seam = 11.9, -4.5
    for point in (3.3, 14.0, 25.7, 40.1):
        quarter, count = loop.boundary(point, nq, seam)
        found = loop.boundary_phase(quarter, count, nq, seam)
        assert abs(found - point) <= 0.5 + 1e-9


def test_near_set_point_is_the_offset_away_on_either_side():
    nq, seam = 12.0, 0.0
    quarter, count = loop.near_set_point(18.2, nq, seam, 7.6)
    point = loop.boundary_phase(quarter, count, nq, seam)
    assert abs(abs(point - 18.2) - 7.6) <= 0.5 + 1e-9


def test_logic_presets_fill_every_logic_input():
    start = loop.Start(coarse=13, fine=42, kv=0.45e6, nq=11.9, set_quadrant=2, set_count=5)
    values = loop.logic_presets(start)
    signals = {"clk_ref", "rst_n", "preset_load", "div_out", "tdc_quad", "tdc_vern"}
    fields = {name for layout in loop.INPUTS.values() for name, _, _ in layout}
    assert fields - signals == set(values)
    assert start.phase_set == pytest.approx(3 * 11.875 - 5.5)


def locked_run(lock_ps, start_ps, settle, cycles, offset_ps=0.0):
    errors = np.full(cycles, lock_ps * 1e-12)
    errors[:settle] += np.linspace(start_ps, 0, settle) * 1e-12
    logic = np.full(cycles, offset_ps * 1e-12)
    return errors, logic


def test_stop_rule_finds_the_first_quiet_window():
    errors, logic = locked_run(200.0, 120.0, 20, 60)
    end = loop.stop_rule(errors, logic)
    window = errors[end - loop.HOLD:end]
    assert np.max(np.abs(window - window.mean())) < loop.LOCK_LIMIT
    assert 20 <= end <= 60
    figures = loop.lock_figures(errors, logic)
    assert figures["start_error"] == pytest.approx(120e-12, abs=1e-12)
    assert figures["lock_phase"] == pytest.approx(200e-12, abs=1e-12)
    assert figures["lock_error"] < 10e-12


def test_stop_rule_refuses_a_loop_held_off_its_set_point_or_drifting():
    errors, logic = locked_run(200.0, 120.0, 20, 60, offset_ps=4.0)
    assert loop.stop_rule(errors, logic) is None
    assert not loop.lock_figures(errors, logic)["met"]
    drifting = np.linspace(0, 60e-12, 60)
    assert loop.stop_rule(drifting, np.zeros(60)) is None


def set_point_run(offset_ps, swing_ps, period, cycles=80, set_ps=200.0):
    """Errors that fall in five cycles from 120 ps over the set point to offset_ps with a swing of swing_ps, and
    the logic's own errors that they give against the set point."""
    k = np.arange(cycles)
    falling = np.clip(1 - k / 5, 0, 1)
    errors = (set_ps + offset_ps + (120.0 - offset_ps) * falling + swing_ps * np.sin(2 * np.pi * k / period)) * 1e-12
    return errors, -(errors - set_ps * 1e-12)


def test_lock_figures_of_a_locked_run():
    # a swing of 3 ps with a period of six cycles, whole periods in any 30 cycles
    errors, logic = set_point_run(0.0, 3.0, 6)
    figures = loop.lock_figures(errors, logic)
    assert figures["met"]
    assert figures["start_error"] == pytest.approx(120e-12, abs=0.3e-12)
    assert figures["lock_error"] == pytest.approx(3e-12 * np.sin(np.pi / 3), abs=0.1e-12)
    assert figures["window_error"] == figures["lock_error"]
    assert figures["largest_error"] == pytest.approx(3e-12 * np.sin(np.pi / 3), abs=0.1e-12)
    assert figures["settle_cycle"] == 5
    summary = loop.lock_summary(figures)
    assert summary["stop_rule_met"] == 1
    assert summary["lock_error_ps"] == pytest.approx(3.0 * np.sin(np.pi / 3), abs=0.1)


def test_lock_figures_of_a_run_that_never_locks_are_its_last_window():
    # a swing of 20 ps with a period of ten cycles, so its last 30 cycles hold three whole periods
    errors, logic = set_point_run(0.0, 20.0, 10)
    assert loop.stop_rule(errors, logic) is None
    figures = loop.lock_figures(errors, logic)
    assert not figures["met"]
    assert figures["settle_cycle"] == errors.size - loop.HOLD
    assert figures["lock_error"] == pytest.approx(20e-12 * np.sin(0.4 * np.pi), abs=0.1e-12)
    assert figures["window_error"] == pytest.approx(20e-12 * np.sin(0.4 * np.pi), abs=0.1e-12)
    assert figures["start_error"] == pytest.approx(120e-12, abs=0.3e-12)
    assert figures["relative"][0] == pytest.approx(120e-12, abs=0.3e-12)
    assert loop.lock_summary(figures)["stop_rule_met"] == 0


def test_lock_held_off_its_set_point_takes_the_start_against_the_set_point():
    # started 120 ps late of the set point and settled 4 ps late with a 2 ps swing: the logic's
    # mean of -4 ps misses the 3 ps of the stop rule; against the window's mean it would start at 116
    swing = 2e-12 * np.sin(np.pi / 3)
    errors, logic = set_point_run(4.0, 2.0, 6)
    assert loop.stop_rule(errors, logic) is None
    figures = loop.lock_figures(errors, logic)
    assert not figures["met"]
    assert figures["start_error"] == pytest.approx(120e-12, abs=0.3e-12)
    assert figures["window_error"] == pytest.approx(swing, abs=0.1e-12)
    assert figures["largest_error"] == pytest.approx(4e-12 + swing, abs=0.1e-12)
    assert figures["lock_error"] == figures["largest_error"]
    assert figures["logic_mean_error"] == pytest.approx(-4e-12, abs=0.1e-12)
    # settled early instead: the mean's sign turns and the gap to the set point stays
    early, early_logic = set_point_run(-4.0, 2.0, 6)
    turned = loop.lock_figures(early, early_logic)
    assert turned["start_error"] == pytest.approx(120e-12, abs=0.3e-12)
    assert turned["largest_error"] == pytest.approx(4e-12 + swing, abs=0.1e-12)
    assert turned["logic_mean_error"] == pytest.approx(4e-12, abs=0.1e-12)


def test_missed_rule_takes_the_worse_of_the_phase_and_the_logic_s_error():
    # a TDC that reads two quadrants in turn: the phase holds within 3 ps while the logic swings by 40
    k = np.arange(60)
    errors = (200.0 + 3.0 * (-1) ** k) * 1e-12
    flipping = np.where(k % 2, 40e-12, -38e-12)
    figures = loop.lock_figures(errors, flipping)
    assert not figures["met"]
    assert figures["window_error"] == pytest.approx(3e-12, abs=1e-15)
    assert figures["lock_error"] == pytest.approx(40e-12, abs=1e-15)
    # a phase that drifts 1.5 ps a cycle while the logic's error stays small
    drifting = (150.0 + 1.5 * k) * 1e-12
    figures = loop.lock_figures(drifting, np.full(60, 1e-12))
    assert not figures["met"]
    assert figures["lock_error"] == pytest.approx(1.5e-12 * 29 / 2, abs=1e-15)
    assert figures["largest_error"] == figures["window_error"] == figures["lock_error"]


def test_missed_rule_takes_the_start_from_the_first_read_alone():
    # from cycle 4 on the TDC reads a quadrant off in every other cycle while the phase stays put
    errors, logic = set_point_run(110.0, 0.0, 6)
    errors[4:] = errors[4]
    logic[4:] = np.where(np.arange(errors.size - 4) % 2, 30e-12, -50e-12)
    figures = loop.lock_figures(errors, logic)
    assert not figures["met"]
    assert figures["start_error"] == pytest.approx(120e-12, abs=1e-15)
    assert figures["relative"][-1] == pytest.approx(errors[4] - 200e-12, abs=1e-15)
    assert figures["lock_error"] == pytest.approx(50e-12, abs=1e-15)


def test_lock_figures_fail_on_a_garbled_or_short_run():
    errors, logic = set_point_run(0.0, 3.0, 4)
    with pytest.raises(loop.LoopError):
        loop.lock_figures(errors[:20], logic[:20])
    with pytest.raises(loop.LoopError):
        loop.lock_figures(errors, logic[:-1])
    with pytest.raises(loop.LoopError):
        loop.lock_figures(np.r_[errors[:-1], np.nan], logic)


def test_start_error_is_unwrapped_around_the_lock_phase():
    # lock 20 ps after the reference edge, start 100 ps late, which reads 280 ps short of a period
    errors, logic = locked_run(20.0, 100.0, 20, 60)
    figures = loop.lock_figures(errors, logic)
    assert figures["start_error"] == pytest.approx(100e-12, abs=1e-12)


def test_stop_rule_fails_on_garbled_input():
    with pytest.raises(loop.LoopError):
        loop.stop_rule(np.zeros(40), np.zeros(39))
    with pytest.raises(loop.LoopError):
        loop.stop_rule(np.full(40, np.nan), np.zeros(40))


def test_logic_error_is_minus_the_delay_error():
    start = loop.Start(coarse=10, fine=30, kv=0.4e6, nq=12.0, set_quadrant=2, set_count=5)
    assert start.phase_set == pytest.approx(30.5)
    # two codes above the set point: the oscillator is ahead by two steps
    error = loop.logic_errors([32.5], start)[0]
    assert error == pytest.approx(2 * loop.TOSC / 48)
    wrapped = loop.logic_errors([30.5 + 47.0], start)[0]
    assert wrapped == pytest.approx(-loop.TOSC / 48)


def test_band_step_in_both_orders_and_a_missing_neighbour():
    found = {(12, 16): 3.215e9, (13, 16): 3.199e9, (12, 48): 3.2e9, (13, 48): 3.182e9}
    assert loop.band_step(found) == pytest.approx(17e6)
    assert loop.band_step(dict(reversed(list(found.items())))) == pytest.approx(17e6)
    with pytest.raises(loop.LoopError):
        loop.band_step({(12, 16): 3.2e9, (14, 16): 3.17e9})


def test_divider_counts_oscillator_cycles_between_divider_edges():
    crossings = np.arange(0, 200) * 312.5e-12
    divider = np.array([1, 33, 65, 97]) * 312.5e-12 - 1e-12
    assert list(loop.divider_counts(crossings, divider)) == [32, 32, 32]
    with pytest.raises(loop.LoopError):
        loop.divider_counts(crossings, divider[:1])


def test_settle_plan_opposes_the_start_and_shortens_the_settling():
    start = loop.Start(coarse=13, fine=30, kv=0.4e6, nq=11.375, seam=-4.25, step=6.886e-12)
    late, late_end = loop.settle_plan(start, 30.0, 120e-12)
    early, early_end = loop.settle_plan(start, 30.0, -120e-12)
    # a late oscillator is sped up by lower codes, which wind the integrator below lock: its start
    # above lock leaves the slow pole unexcited
    assert late > 0 > early
    plain, own = loop.model_errors(start, 30.0, 120e-12, loop.SETTLE_CYCLES, loop.SETTLE_PRESETS, own=True)
    plain_end = loop.stop_rule(plain, own)
    assert plain_end is None or late_end < plain_end - 15
    assert late_end < 95 and early_end < 95
    # a lock code half a code up moves the preset with it
    shifted, _ = loop.settle_plan(start, 30.5, 120e-12)
    assert shifted == pytest.approx(late + 0.5, abs=0.25)


def test_settle_plan_holds_for_its_neighbours_and_a_spread_start():
    start = loop.Start(coarse=13, fine=30, kv=0.4e6, nq=11.375, seam=-4.25, step=6.886e-12, dither_gain=0.17)
    offset, end = loop.settle_plan(start, 30.0, 120e-12)
    for step in (-1 / 16, 0, 1 / 16):
        trial = loop.Start(**{**start.__dict__, "integral_offset": offset + step})
        for side in (-1, 1):
            error = 120e-12 + side * loop.START_SPREAD * start.step
            errors, own = loop.model_errors(trial, 30.0, error, end, loop.SETTLE_PRESETS, own=True)
            found = loop.stop_rule(errors, own)
            assert found is not None and found <= end


def test_tdc_samples_read_each_cycle_after_its_edge():
    time = np.arange(0, 30e-9, 0.25e-9)
    data = {"time": time}
    for node in loop.TDC_NODES:
        data[node] = np.zeros_like(time)
    # cycle 1 (edge at 10 ns) reads quadrant 1 (I Q = 1 1) and a count of 3
    late = (time > 12e-9) & (time < 20e-9)
    for node in ("q3", "q2", "v0", "v1", "v2"):
        data[node][late] = 1.8
    samples = loop.tdc_samples(data, np.array([0.0, 10e-9]), 1.8)
    assert loop.decoded_phase(*samples[1], 12.0, 0.0) == pytest.approx(2 * 12 - 3)
    assert loop.vernier_count(samples[0][1]) == 0
    del data["v5"]
    with pytest.raises(loop.LoopError):
        loop.tdc_samples(data, np.array([0.0]), 1.8)


def test_stop_rule_refuses_a_tdc_that_reads_alternate_quadrants():
    errors, _ = locked_run(170.0, 60.0, 10, 60)
    flipping = np.where(np.arange(60) % 2, 40.6e-12, -39.0e-12)
    assert abs(flipping[-30:].mean()) <= loop.MEAN_LIMIT
    assert loop.stop_rule(errors, flipping) is None


def test_cycle_frequencies_count_crossings_between_reference_edges():
    crossings = np.arange(1, 96) * (1 / 3.203e9)
    edges = np.array([0.0, 10e-9, 20e-9, 30e-9, 40e-9])
    found = loop.cycle_frequencies(crossings, edges)
    assert found[:3] == pytest.approx([3.203e9] * 3, rel=1e-6)
    assert np.isnan(found[3])
    with pytest.raises(loop.LoopError):
        loop.cycle_frequencies(crossings, edges[::-1])


def test_whole_deck_code_moves_the_code_up_for_a_fast_oscillator():
    start = loop.Start(coarse=13, fine=30, kv=0.4e6)
    assert loop.whole_deck_code(start, [np.nan, 3.1e9, 3.2012e9, 3.2012e9]) == pytest.approx(33.0)
    assert loop.whole_deck_code(start, [3.3e9, 3.1984e9, 3.1984e9]) == pytest.approx(26.0)
    with pytest.raises(loop.LoopError):
        loop.whole_deck_code(start, [3.2e9, np.nan])
    with pytest.raises(loop.LoopError):
        loop.whole_deck_code(start, [3.2e9 + 40 * 0.4e6] * 2)


def test_moved_phase_falls_when_the_code_slows_the_oscillator():
    start = loop.Start(coarse=13, fine=30, kv=0.4e6, nq=12.0)
    # three codes up: 1.2 MHz slower over 50 ns is 0.06 cycles, 2.88 codes of 48 a cycle
    assert loop.moved_phase(20.0, start, 33, 50e-9) == pytest.approx(20.0 - 2.88)
    assert loop.moved_phase(20.0, start, 27, 50e-9) == pytest.approx(20.0 + 2.88)
    assert loop.moved_phase(20.0, start, 30, 50e-9) == 20.0


def test_model_errors_hold_through_the_wait_then_fall_toward_lock():
    start = loop.Start(coarse=13, fine=30, kv=0.4e6, nq=11.375, seam=-4.25, step=6.886e-12)
    ahead = loop.model_errors(start, 30.0, 50e-12, 30, 8)
    behind = loop.model_errors(start, 30.0, -50e-12, 30, 8)
    assert ahead[0] == pytest.approx(50e-12)
    # the logic waits four edges after the presets and applies a code two edges after its sample
    assert np.all(ahead[:7] == ahead[0])
    assert 0 < ahead[12] < 40e-12 and -40e-12 < behind[12] < 0
    assert abs(ahead[-1]) < 10e-12 and abs(behind[-1]) < 10e-12
    # a loop whose oscillator sits a code off its lock code drifts through the wait
    off = loop.model_errors(start, 31.0, 50e-12, 30, 8)
    assert off[6] != pytest.approx(off[0], abs=1e-12)


def test_model_gap_is_the_largest_gap_over_the_start():
    assert loop.model_gap([50e-12, 30e-12, 10e-12], [50e-12, 35e-12, 8e-12]) == pytest.approx(0.1)
    assert loop.model_gap([-50e-12, -30e-12], [-50e-12, -20e-12]) == pytest.approx(0.2)
    with pytest.raises(loop.LoopError):
        loop.model_gap([5e-12, 1e-12], [5e-12, 1e-12])
    with pytest.raises(loop.LoopError):
        loop.model_gap([50e-12, 1e-12], [50e-12])


def test_short_relative_takes_the_lock_where_the_logic_reads_zero():
    lock = 120e-12
    errors = lock + np.array([50, 40, 30]) * 1e-12
    logic = -np.array([50, 40, 30]) * 1e-12 + np.array([2, -2, 0]) * 1e-12
    assert loop.short_relative(errors, logic) * 1e12 == pytest.approx([50, 40, 30], abs=0.01)
    # across a cycle boundary the lock phase wraps, not the errors
    wrapped = loop.short_relative(errors + loop.TOSC - 150e-12, logic)
    assert wrapped * 1e12 == pytest.approx([50, 40, 30], abs=0.01)


def test_drift_excess_carries_the_last_rise_on_shrinking():
    start = loop.Start(coarse=13, fine=30, kv=0.5e6)
    # rises of 0.8 and 0.6 MHz: the next rises are 0.45, 0.3375, ...; the model sits on FOSC at code 30
    excess = loop.drift_excess([3199.0e6, 3199.8e6, 3200.4e6], start, 30.0, 3)
    assert excess / 1e6 == pytest.approx([0.4 + 0.45, 0.4 + 0.45 + 0.3375, 0.4 + 0.45 + 0.3375 + 0.253125])
    # a falling frequency is carried on falling, and a rise that grows is held at DRIFT_RATIO
    assert loop.drift_excess([3201.0e6, 3200.5e6, 3200.0e6], start, 30.0, 2)[1] < -0.5e6
    growing = loop.drift_excess([3199.0e6, 3199.5e6, 3200.5e6], start, 30.0, 1)
    assert growing[0] == pytest.approx(0.5e6 + 1e6 * loop.DRIFT_RATIO)
    # the model's frequency at the preset code is taken off: a lock code half a code below
    assert loop.drift_excess([3200e6] * 3, start, 29.5, 2) == pytest.approx([0.25e6, 0.25e6])
    with pytest.raises(loop.LoopError):
        loop.drift_excess([3200e6, np.nan, 3200e6], start, 30.0, 2)


def test_model_errors_follow_a_frequency_excess():
    start = loop.Start(coarse=13, fine=30, kv=0.4e6, nq=11.375, seam=-4.25, step=6.886e-12)
    # 1 MHz fast for six cycles of waiting and latency: 0.06 cycles ahead, 18.75 ps earlier
    errors = loop.model_errors(start, 30.0, 0.0, 10, 8, np.full(11, 1e6))
    assert errors[6] == pytest.approx(-18.75e-12, abs=0.2e-12)
    with pytest.raises(loop.LoopError):
        loop.model_errors(start, 30.0, 0.0, 10, 8, np.full(5, 1e6))


def test_dither_codes_read_the_code_in_force_before_each_edge():
    time = np.arange(0, 40e-9, 0.25e-9)
    # code 5 (0101) from 0.4 ns, code 10 (1010) from 10.4 ns, code 12 from 20.4 ns
    codes = np.where(time < 0.4e-9, 0, np.where(time < 10.4e-9, 5, np.where(time < 20.4e-9, 10, 12)))
    data = {"time": time}
    for node in loop.DITHER_NODES:
        data[node] = 1.8 * ((codes >> int(node[-1])) & 1)
    edges = np.array([10.3e-9, 20.3e-9, 30.3e-9])
    assert list(loop.dither_codes(data, edges, 1.8)) == [5, 10, 12]
    with pytest.raises(loop.LoopError):
        loop.dither_codes(data, np.array([1e-9]), 1.8)
    del data["dither2"]
    with pytest.raises(loop.LoopError):
        loop.dither_codes(data, edges, 1.8)


def test_logic_error_takes_off_the_dither_at_the_preset_gain():
    start = loop.Start(coarse=10, fine=30, kv=0.4e6, nq=12.0, set_quadrant=2, set_count=5, dither_gain=0.25)
    # eight dither codes at a quarter code each read two codes late, which is no error
    assert loop.logic_errors([32.5], start, [8])[0] == pytest.approx(0.0)
    assert loop.logic_errors([32.5], start, [0])[0] == pytest.approx(2 * loop.TOSC / 48)
    with pytest.raises(loop.LoopError):
        loop.logic_errors([32.5, 30.5], start, [8])


def test_model_errors_with_dither_meet_the_stop_rule_from_the_planned_integrator():
    start = loop.Start(coarse=13, fine=30, kv=0.4e6, nq=11.375, seam=-4.25, step=6.886e-12, dither_gain=0.17)
    offset, end = loop.settle_plan(start, 30.0, 120e-12)
    assert offset > 0 and end < 95
    planned = loop.Start(**{**start.__dict__, "integral_offset": offset})
    errors, own = loop.model_errors(planned, 30.0, 120e-12, end, 2, own=True)
    assert errors[0] == pytest.approx(120e-12)
    assert loop.stop_rule(errors, own) <= end


def test_model_own_error_reads_a_late_start_as_behind_and_nears_zero_in_lock():
    start = loop.Start(coarse=13, fine=30, kv=0.4e6, nq=11.375, seam=-4.25, step=6.886e-12, dither_gain=0.17)
    errors, own = loop.model_errors(start, 30.0, 50e-12, 150, loop.SETTLE_PRESETS, own=True)
    assert errors.shape == own.shape
    # a late oscillator reads negative, within a code and a dither span of the start
    assert own[0] == pytest.approx(-50e-12, abs=2.5 * start.step)
    assert abs(np.mean(own[-30:])) < loop.MEAN_LIMIT
    assert np.array_equal(errors, loop.model_errors(start, 30.0, 50e-12, 150, loop.SETTLE_PRESETS))


def test_own_errors_take_off_the_logic_s_own_dither_delay():
    start = loop.Start(coarse=10, fine=30, kv=0.4e6, nq=12.0, set_quadrant=2, set_count=5, dither_gain=0.25)
    # a delay of two codes (32 sixteenths) on a read two codes late of the set point is no error
    assert loop.own_errors([32.5], [32], start)[0] == pytest.approx(0.0)
    assert loop.own_errors([32.5], [0], start)[0] == pytest.approx(2 * loop.TOSC / 48)
    # same sign as the error at the preset g_d, and wrapped into half a cycle
    assert loop.own_errors([30.5 + 47.0], [0], start)[0] == pytest.approx(-loop.TOSC / 48)
    assert loop.own_errors([32.5], [8], start)[0] == pytest.approx(loop.logic_errors([32.5], start, [2])[0])
    with pytest.raises(loop.LoopError):
        loop.own_errors([32.5, 30.5], [0], start)
    with pytest.raises(loop.LoopError):
        loop.own_errors([np.nan], [0], start)


def replayed_run(start, phase, cycles):
    """A run dict of TDC reads at a fixed phase (codes) with the fine codes of the logic's copy."""
    quarter = int(phase // start.nq) % 4
    count = int(round((quarter + 1) * start.nq - phase))
    quad = {0: [1, 0, 0, 1], 1: [1, 1, 0, 0], 2: [0, 1, 1, 0], 3: [0, 0, 1, 1]}[quarter]
    samples = [(quad, [1] * count + [0] * (loop.VERN_N - count))] * (cycles + 1)
    fine, _ = loop.logic_replay(start, samples, loop.SETTLE_PRESETS)
    phases = np.full(cycles + 1, (quarter + 1) * start.nq_logic - count)
    return {"samples": samples, "fine": fine, "phases": phases}


def test_logic_own_checks_the_copy_against_the_run_s_fine_codes():
    start = loop.Start(coarse=13, fine=30, kv=0.4e6, nq=12.0, set_quadrant=2, set_count=5, dither_gain=0.17)
    run = replayed_run(start, 35.0, 12)
    assert run["fine"][0] == 30
    # a read ahead of the set point raises the code once the logic's wait is over
    assert run["fine"][-1] > 30
    own = loop.logic_own(start, run, loop.SETTLE_PRESETS)
    assert np.all(own[6:] > 0)
    moved = dict(run, fine=run["fine"].copy())
    moved["fine"][-1] -= 1
    with pytest.raises(loop.CopyMismatch):
        loop.logic_own(start, moved, loop.SETTLE_PRESETS)
    with pytest.raises(loop.LoopError):
        loop.logic_own(start, dict(run, fine=run["fine"][:-1]), loop.SETTLE_PRESETS)
    with pytest.raises(loop.LoopError):
        loop.logic_replay(start, [([1, 0, 0, 1], [1, 0, 0])], loop.SETTLE_PRESETS)


def bench_without_runs(monkeypatch, tmp_path, settle):
    """The bench's main around stand-ins for its runs, with settle as its settling figures."""
    import sys

    from bamquad import spice, tdc

    library = tmp_path / "cosim_top.so"
    library.write_text("")
    for name in ("loop_probe_coarse", "loop_probe_fine", "loop_bias"):
        (tmp_path / f"{name}.log").write_text(f"{spice.CPU_LINE} = 1.0\n")
    start = loop.Start(coarse=13, fine=30, kv=0.4e6)
    run = {"cpu": 10.0, "presets_cpu": 1.0, "cycles": 103, "errors": np.zeros(4), "fine": np.zeros(4),
           "phases": np.zeros(4), "frequencies": np.zeros(4), "probe_frequencies": np.zeros(4), "whole_code": 30.0,
           "relative": np.zeros(4), "model": np.zeros(4), "plain_model": np.zeros(4), "excess": np.zeros(4)}
    monkeypatch.setattr(sys, "argv", ["loop"])
    monkeypatch.setattr(loop, "LIBRARY", library)
    monkeypatch.setattr(spice, "corner", lambda: {"name": "ss", "folder": tmp_path})
    monkeypatch.setattr(tdc, "calibrate", lambda corner, window, pieces: {"nq": 10.5, "seam": -1.3, "step_ps": 7.4,
                                                                  "delta_codes": 0.25, "cpu_s": 1.0, "wall_s": 1.0})
    monkeypatch.setattr(loop, "find_start", lambda corner: start)
    monkeypatch.setattr(loop, "bias_point", lambda corner: {})
    monkeypatch.setattr(loop, "settling", lambda corner, start: (start, 20.0, 90, run))
    monkeypatch.setattr(loop, "short", lambda corner, start: (start, dict(run)))
    monkeypatch.setattr(loop, "settle_figures", settle)
    monkeypatch.setattr(loop, "short_figures", lambda start, run: {"short_model_gap_pct": 4.9})
    monkeypatch.setattr(loop.np, "savez", lambda path, **records: None)


def test_bench_prints_its_figures_when_the_stop_rule_is_missed(monkeypatch, tmp_path, capsys):
    missed = {"stop_rule_met": 0, "start_error_ps": 121.0, "lock_error_ps": 4.2, "largest_error_ps": 12.5,
              "settle_cycle": 73, "settle_model_gap_pct": 7.5}
    bench_without_runs(monkeypatch, tmp_path, lambda start, run, records: dict(missed))
    assert loop.main() == 0
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert figures["stop_rule_met"] == "0"
    assert float(figures["lock_error_ps"]) == 4.2
    assert float(figures["start_error_ps"]) == 121.0
    assert float(figures["model_error_pct"]) == 7.5
    assert "stop rule was not met within 103 cycles" in err


def test_bench_fails_when_the_logic_s_copy_leaves_the_run(monkeypatch, tmp_path, capsys):
    def mismatch(start, run, records):
        raise loop.CopyMismatch("the logic's copy gives fine code 31 after edge 7, the run 30")

    bench_without_runs(monkeypatch, tmp_path, mismatch)
    with pytest.raises(loop.LoopError, match="fine code 31"):
        loop.main()
    out, _ = capsys.readouterr()
    assert "short_model_gap_pct = 4.9" in out
    assert "model_error_pct" not in out


def standby_start():
    start = loop.Start(coarse=16, fine=32, kv=0.38e6, nq=12.5, step=6.25e-12, dither_gain=1.2)
    start.set_count = 6
    return start


def test_standby_plan_follows_the_logic_through_its_wake_wait():
    plan = loop.standby_plan(standby_start())
    # the request falls after the presets and the standby edges; the logic wakes one edge later
    # and runs its loop after wake_wait edges and the edge that leaves the wake
    assert plan["wake"] == loop.RESET_EDGES + loop.STANDBY_PRESETS + loop.STANDBY_EDGES + 1
    assert plan["first"] - plan["wake"] == control.WAKE_RESET + 2
    assert plan["lead"] == plan["first"] + 1


def test_standby_bus_asks_for_standby_then_run():
    low = loop.STANDBY_PRESETS + loop.STANDBY_EDGES
    assert loop.standby_bus(low - 1, loop.STANDBY_PRESETS, loop.STANDBY_EDGES)["reg_wdata"] == 2
    assert loop.standby_bus(low, loop.STANDBY_PRESETS, loop.STANDBY_EDGES)["reg_wdata"] == 0


def test_the_logic_copy_is_in_standby_before_the_wake():
    start = standby_start()
    plan = loop.standby_plan(start)
    settings = control.Settings(**{name: int(value) for name, value in loop.logic_presets(start).items()})
    logic = control.Control()
    logic.cycle((0, 0), settings, rst_n=False)
    while logic.state.hold[0]:
        logic.cycle((0, 0), settings)
    rows = [logic.cycle((0, 0), settings, preset_load=edge < plan["presets"],
                        **loop.standby_bus(edge, plan["presets"], plan["edges"]))
            for edge in range(plan["first"] - loop.RESET_EDGES)]
    # the copy starts from the reset, so its edges run RESET_EDGES behind the deck's
    wake = plan["wake"] - loop.RESET_EDGES
    standby = rows[wake - 1]
    assert standby.en_bias and not (standby.en_core or standby.en_lane or standby.en_tdc or standby.en_div)
    assert logic.state.wake_wait == control.WAKE_RESET
    assert all(row.en_core and row.en_tdc and row.en_div for row in rows[wake:])
    assert {row.fine for row in rows} == {start.fine}


def test_standby_deck_asks_on_its_own_bit_and_kicks_after_the_wake():
    start = standby_start()
    plan = loop.standby_plan(start)
    corner = {"name": "tt", "vdd": 1.8, "temp": 27.0, "header": "h", "netlist": "n", "folder": "."}
    deck, _, _ = loop.loop_deck(corner, start, 3, loop.RESET_EDGES + loop.STANDBY_PRESETS, True, standby=plan)
    lines = deck.splitlines()
    logic = next(line for line in lines if line.startswith("alogic "))
    inputs = logic.split("[")[1].split("]")[0].split()
    # d_in1 follows d_in0's 32 nodes, most significant bit first, so bit 25 is its seventh node
    assert inputs[32 + 31 - 25] == "dstandby" and inputs.count("dstandby") == 1
    assert not any(line.startswith(("iki ", "ikq ")) for line in lines)
    kick = next(line for line in lines if line.startswith("ikr "))
    assert kick.split()[1:3] == ["xchip.in", "xchip.ip"]
    at = float(kick.split("pwl(")[1].split()[2])
    assert at > loop.FIRST_EDGE + plan["wake"] / loop.FREF
    request = next(line for line in lines if line.startswith("vrequest "))
    fall = float(request.split("pwl(")[1].split()[2])
    edge = loop.FIRST_EDGE + (loop.RESET_EDGES + plan["presets"] + plan["edges"]) / loop.FREF
    assert edge - 1 / loop.FREF < fall < edge
    # the logic is reset between its first two edges, and its clock bridge reads the pulse
    reset = next(line for line in lines if line.startswith("vreset "))
    low = float(reset.split("pwl(")[1].split()[4])
    assert loop.FIRST_EDGE < low < loop.FIRST_EDGE + 1 / loop.FREF
    assert "aclock [ref div_out resetn preset high low]" in deck
    plain, _, _ = loop.loop_deck(corner, start, 3, loop.STANDBY_PRESETS, True)
    assert "dstandby" not in plain


def copy_run(start, plan, cycles):
    """A standby exit's records as the logic's copy makes them from a steady TDC read."""
    settings = control.Settings(**{name: int(value) for name, value in loop.logic_presets(start).items()})
    logic = control.Control()
    logic.cycle((0, 0), settings, rst_n=False)
    while logic.state.hold[0]:
        logic.cycle((0, 0), settings)
    read = ([False, False, True, False], [True] * 5 + [False] * 19)
    samples, fine = [read] * (plan["lead"] + cycles), []
    for edge in range(len(samples) - loop.RESET_EDGES):
        out = logic.cycle((2, 31), settings, preset_load=edge < plan["presets"],
                          **loop.standby_bus(edge, plan["presets"], plan["edges"]))
        if edge + loop.RESET_EDGES >= plan["first"]:
            fine.append(out.fine)
    return {"all_samples": samples, "fine": np.array(fine), "phases": np.full(len(fine), 17.0)}


def test_standby_replay_matches_its_own_copy_and_catches_a_moved_code():
    start = standby_start()
    plan = loop.standby_plan(start)
    run = copy_run(start, plan, 6)
    errors = loop.standby_own(start, run, plan)
    assert errors.shape == (run["fine"].size,) and np.all(np.isfinite(errors))
    run["fine"][3] += 1
    with pytest.raises(loop.LoopError):
        loop.standby_own(start, run, plan)


def test_wake_figures_read_the_drift_at_the_wake_end():
    start = standby_start()
    plan = {"wake": 4, "first": 10}
    # 3.2 GHz plus a drift that halves each cycle, from 1.6 MHz in the wake's first cycle
    frequencies = np.full(12, np.nan)
    frequencies[4:10] = 3.2e9 + 1.6e6 * 0.5 ** np.arange(6)
    figures = loop.wake_figures(start, {"plan": plan, "frequencies": frequencies})
    assert figures["wake_edges"] == 6
    assert figures["wake_end_drift_khz"] == pytest.approx((50e3 - 200e3) / 2 / 1e3)
    assert figures["wake_end_drift_quarters"] == pytest.approx(-75e3 / (0.38e6 / 4))
    frequencies[9] = np.nan
    with pytest.raises(loop.LoopError):
        loop.wake_figures(start, {"plan": plan, "frequencies": frequencies})
