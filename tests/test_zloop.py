import numpy as np
import pytest

from bamquad import zloop

FREF = 100e6


def test_review_case_with_latency():
    bandwidth, peaking = zloop.response(0.32e6, 32, 0.7, FREF, latency=1)
    assert bandwidth == pytest.approx(2.37e6, abs=0.01e6)
    assert peaking == pytest.approx(1.22, abs=0.01)


def test_review_case_continuous():
    assert zloop.continuous_bandwidth(0.32e6, 32, 0.7, FREF) == pytest.approx(1.97e6, abs=0.01e6)


def test_chosen_gains_with_two_cycles():
    assert zloop.LATENCY == 2
    bandwidth, peaking = zloop.response(0.38e6, zloop.ALPHA, zloop.RHO, FREF)
    assert bandwidth == pytest.approx(1.91e6, abs=0.005e6)
    assert peaking == pytest.approx(1.30, abs=0.01)
    assert zloop.slowest_time_constant(0.38e6, zloop.ALPHA, zloop.RHO, FREF) == pytest.approx(42.3, abs=0.1)


def test_chosen_gains_with_one_cycle_read_otherwise():
    # the same gains with the latency left at one cycle would promise a narrower loop
    bandwidth, peaking = zloop.response(0.38e6, zloop.ALPHA, zloop.RHO, FREF, latency=1)
    assert bandwidth == pytest.approx(1.72e6, abs=0.005e6)
    assert peaking == pytest.approx(1.22, abs=0.01)


def test_slow_integrator_case():
    # alpha 22.5 and rho 0.17: the bandwidth is in the window, but the slowest pole takes
    # 120 cycles, so a loop with an inverted integrator still looks locked after 60
    bandwidth, peaking = zloop.response(0.38e6, 22.5, 0.17, FREF)
    assert bandwidth == pytest.approx(1.94e6, abs=0.005e6)
    assert peaking == pytest.approx(0.59, abs=0.01)
    assert zloop.slowest_time_constant(0.38e6, 22.5, 0.17, FREF) == pytest.approx(120.2, abs=0.3)


def test_first_gains_peak_more():
    bandwidth, peaking = zloop.response(0.38e6, 22, 0.48, FREF, latency=1)
    assert bandwidth == pytest.approx(1.93e6, abs=0.015e6)
    assert peaking == pytest.approx(1.41, abs=0.01)


def test_poles_of_a_known_loop():
    # no latency, no integral: (z - 1)^2 + g alpha (z - 1) has roots 1 and 1 - g alpha
    roots = np.sort(zloop.poles(1e6, 50, 0, FREF, latency=0).real)
    assert roots == pytest.approx([0.5, 1.0])
    with pytest.raises(zloop.LoopError):
        zloop.slowest_time_constant(1e6, 50, 0, FREF, latency=0)
    with pytest.raises(zloop.LoopError):
        zloop.poles(-1e6, 50, 0.1, FREF)


def test_latency_widens_the_loop():
    without, _ = zloop.response(0.32e6, 32, 0.7, FREF, latency=0)
    with_one, _ = zloop.response(0.32e6, 32, 0.7, FREF, latency=1)
    with_two, _ = zloop.response(0.32e6, 32, 0.7, FREF, latency=2)
    assert without == pytest.approx(2.09e6, abs=0.01e6)
    assert with_one > 1.1 * without
    assert with_two > 1.1 * with_one


def test_slow_corner_gain_leaves_the_window():
    # K_v 11 to 29 % up at the slow corner with the unscaled gains of the review case
    low, _ = zloop.response(0.32e6 * 1.11, 32, 0.7, FREF, latency=1)
    high, _ = zloop.response(0.32e6 * 1.29, 32, 0.7, FREF, latency=1)
    assert 2.5e6 < low < high < 3.3e6


def test_gain_window():
    # 1.5 to 2.5 MHz with peaking under 2 dB from -20 % to +25 % of loop gain
    low, high = zloop.gain_window(0.38e6, zloop.ALPHA, zloop.RHO, FREF)
    assert low == pytest.approx(0.799, abs=0.005)
    assert high == pytest.approx(1.252, abs=0.005)


def test_choose_gains_round_trip():
    alpha, rho = zloop.choose_gains(0.38e6, FREF, 1.9086e6, 1.301)
    assert alpha == pytest.approx(20.5, abs=0.1)
    assert rho == pytest.approx(0.35, abs=0.005)
    bandwidth, peaking = zloop.response(0.38e6, alpha, rho, FREF)
    assert bandwidth == pytest.approx(1.9086e6, rel=1e-4)
    assert peaking == pytest.approx(1.301, abs=1e-4)


def test_choose_gains_unreachable():
    with pytest.raises(zloop.LoopError):
        zloop.choose_gains(0.38e6, FREF, 40e6, 0.1)


def test_stability_edge_matches_gain_margin():
    margin, ring = zloop.gain_margin(0.38e6, 22, 0.48, FREF)
    assert zloop.is_stable(0.38e6 * margin * 0.99, 22, 0.48, FREF)
    assert not zloop.is_stable(0.38e6 * margin * 1.01, 22, 0.48, FREF)
    # a cycle more of latency takes gain margin away
    assert zloop.gain_margin(0.38e6, 22, 0.48, FREF, latency=1)[0] > 1.3 * margin
    assert 1e6 < ring < FREF / 2


def test_unstable_loop_has_no_response():
    with pytest.raises(zloop.LoopError):
        zloop.response(0.38e6 * 20, 22, 0.48, FREF)


def test_step_response_sign_latency_and_integral():
    error = zloop.step_response(0.38e6, 22, 0.48, FREF, 400, latency=1)
    # the code set from edge 0 acts over the second cycle only
    assert error[0] == error[1] == 1.0
    assert error[2] == pytest.approx(1 - 0.38e6 / FREF * (22 + 0.48))
    assert error.min() == pytest.approx(-0.151, abs=0.002)
    assert abs(error[-1]) < 1e-3


def test_step_response_with_two_cycles():
    # the code from edge 0 leaves at edge 2 and moves the phase seen at edge 3
    g = 0.38e6 / FREF
    error = zloop.step_response(0.38e6, zloop.ALPHA, zloop.RHO, FREF, 400)
    assert list(error[:3]) == [1.0, 1.0, 1.0]
    assert error[3] == pytest.approx(1 - g * (zloop.ALPHA + zloop.RHO))
    assert error[4] == pytest.approx(error[3] - g * (zloop.ALPHA + 2 * zloop.RHO))
    assert error.min() == pytest.approx(-0.141, abs=0.002)
    assert abs(error[-1]) < 1e-3


def test_step_response_sets_its_bandwidth():
    # a wider loop answers faster
    slow = zloop.step_response(0.38e6, 22, 0.48, FREF, 30)
    fast = zloop.step_response(0.38e6 * 1.5, 22, 0.48, FREF, 30)
    assert fast[10] < slow[10]


def test_fixed_gains():
    assert zloop.fixed_gains(22, 0.48, 7.8125) == (11534, 252)
    assert zloop.fixed_gains(20.5, 0.35, 7.8125) == (10748, 184)
    assert zloop.fixed_gains(22, 0.48, 4.0) == (22528, 492)


def test_settle_cycles_known_answers():
    # no latency, no integral and a loop gain of 0.5: the error halves every cycle, so
    # 110 falls under 10 at the fourth edge (6.9 after 13.8)
    assert zloop.settle_cycles(1e6, 50, 0, FREF, 110, 10, latency=0) == 4
    # one cycle of latency and a loop gain of 0.25: a double pole at 0.5, error (1 + k) / 2^k,
    # under 10/110 from the seventh edge (0.0625 after 0.109)
    assert zloop.settle_cycles(1e6, 25, 0, FREF, 110, 10, latency=1) == 7
    assert zloop.settle_cycles(1e6, 25, 0, FREF, 5, 10, latency=1) == 0


def test_settle_cycles_of_the_gains():
    # the PI zero's slow tail: the first gains take 74 cycles for 110 ps with one cycle of
    # latency; the chosen ones take 79 with two, and longer for a larger step
    assert zloop.settle_cycles(0.38e6, 22, 0.48, FREF, 110, 10, latency=1) == 74
    assert zloop.settle_cycles(0.38e6, zloop.ALPHA, zloop.RHO, FREF, 110, 10) == 79
    assert zloop.settle_cycles(0.38e6, zloop.ALPHA, zloop.RHO, FREF, 256, 10) == 117


def test_settle_cycles_rejects_bad_input():
    with pytest.raises(zloop.LoopError):
        zloop.settle_cycles(0.38e6, zloop.ALPHA, zloop.RHO, FREF, 110, 10, cycles=20)
    with pytest.raises(zloop.LoopError):
        zloop.settle_cycles(0.38e6, zloop.ALPHA, zloop.RHO, FREF, 110, 0)
    with pytest.raises(zloop.LoopError):
        zloop.settle_cycles(0.38e6, zloop.ALPHA, zloop.RHO, FREF, -110, 10)


def test_fixed_gains_overflow():
    with pytest.raises(zloop.LoopError):
        zloop.fixed_gains(22, 0.48, 1.0)
    with pytest.raises(zloop.LoopError):
        zloop.fixed_gains(22, 0.48, 0)


def test_bang_bang_gain():
    assert zloop.bang_bang_gain(10, 1.5) == pytest.approx(10 / (np.sqrt(2 * np.pi) * 1.5))
    assert zloop.bang_bang_gain(10, 10 / np.sqrt(2 * np.pi)) == pytest.approx(1.0)
    with pytest.raises(zloop.LoopError):
        zloop.bang_bang_gain(10, 0)


def test_relay_amplitude():
    assert zloop.relay_amplitude(10, 4) == pytest.approx(20 / (4 * np.pi))
    with pytest.raises(zloop.LoopError):
        zloop.relay_amplitude(-1, 4)


def test_bad_loop_parameters():
    with pytest.raises(zloop.LoopError):
        zloop.response(-0.38e6, 22, 0.48, FREF)
    with pytest.raises(zloop.LoopError):
        zloop.response(0.38e6, 22, -0.48, FREF)


def test_an_integrator_start_moves_the_step_response_by_its_own_response():
    plain = zloop.step_response(0.38e6, 20.5, 0.35, 100e6, 200)
    offset = zloop.step_response(0.38e6, 20.5, 0.35, 100e6, 200, integral=-4.0)
    # the integrator start lowers the code, so the phase runs ahead and the error falls more slowly at first
    assert offset[3] > plain[3]
    assert np.max(np.abs(offset[120:])) < np.max(np.abs(plain[120:]))
