import numpy as np
import pytest

from bamquad import osc, waves


def test_overlap_of_two_bands_is_a_share_of_the_narrower():
    # spans 30 and 40 MHz sharing 10 MHz
    assert osc.band_overlaps([3.30e9, 3.28e9], [3.27e9, 3.24e9]) == pytest.approx([1 / 3])
    # the narrower band second: spans 40 and 30 MHz sharing 20 MHz
    assert osc.band_overlaps([3.30e9, 3.28e9], [3.26e9, 3.25e9]) == pytest.approx([2 / 3])


def test_a_gap_between_bands_is_negative():
    assert osc.band_overlaps([3.30e9, 3.25e9], [3.27e9, 3.22e9]) == pytest.approx([-2 / 3])


@pytest.mark.parametrize("order", [1, -1])
def test_least_overlap_is_found_in_either_order(order):
    top = np.array([3.40, 3.38, 3.36, 3.34]) * 1e9
    bottom = np.array([3.37, 3.35, 3.335, 3.31]) * 1e9
    overlaps = osc.band_overlaps(top[::order], bottom[::order])
    # pairs share 10, 10 and 5 MHz; the narrower bands span 30, 25 and 25 MHz
    assert sorted(overlaps) == pytest.approx(sorted([10 / 30, 10 / 25, 5 / 25]))
    assert overlaps.min() == pytest.approx(0.2)


def test_garbled_band_edges_fail():
    with pytest.raises(ValueError):
        osc.band_overlaps([3.3e9, 3.2e9], [3.1e9])
    with pytest.raises(ValueError):
        osc.band_overlaps([3.3e9, np.nan], [3.2e9, 3.1e9])
    with pytest.raises(ValueError):
        osc.band_overlaps([3.3e9, 3.2e9], [3.31e9, 3.1e9])


def test_fine_span_in_local_coarse_steps():
    top = [3.30e9, 3.28e9, 3.25e9]
    bottom = [3.27e9, 3.25e9, 3.22e9]
    # steps of 20 and 30 MHz around code 1, a span of 30 MHz
    assert osc.fine_span_steps(top, bottom, 1) == pytest.approx(1.2)
    assert osc.fine_span_steps(top, bottom, 0) == pytest.approx(1.5)
    assert osc.fine_span_steps(top, bottom, 2) == pytest.approx(1.0)


def test_fine_span_fails_when_coarse_code_raises_frequency():
    with pytest.raises(ValueError):
        osc.fine_span_steps([3.25e9, 3.28e9, 3.30e9], [3.22e9, 3.25e9, 3.27e9], 1)


def test_phasor_recovers_amplitude_and_phase():
    time = np.arange(0, 5e-9, 2e-12)
    frequency = 3.2e9
    wave = 0.4 * np.cos(2 * np.pi * frequency * time - 0.3) + 0.7
    value = osc.phasor(time, wave, frequency)
    assert abs(value) == pytest.approx(0.4, rel=1e-3)
    # a lagging wave has a negative angle
    assert np.angle(value) == pytest.approx(-0.3, abs=1e-3)


def test_phasor_of_a_garbled_wave_fails():
    time = np.arange(0, 1e-9, 1e-11)
    with pytest.raises(waves.WaveformError):
        osc.phasor(time, np.full_like(time, np.nan), 3.2e9)
    with pytest.raises(waves.WaveformError):
        osc.phasor(time[:4], time[:4], 3.2e9)


def test_repeated_times_are_dropped_and_bad_tables_fail():
    table = np.array([[0.0, 1.0], [1e-12, 2.0], [1e-12, 2.0], [2e-12, 3.0]])
    assert osc.increasing(table)[:, 0] == pytest.approx([0.0, 1e-12, 2e-12])
    with pytest.raises(waves.WaveformError):
        osc.increasing(np.array([[0.0, np.nan], [1e-12, 1.0]]))
    with pytest.raises(waves.WaveformError):
        osc.increasing(np.zeros((1, 2)))


def test_an_empty_window_fails():
    time = np.arange(0, 1e-9, 1e-11)
    with pytest.raises(waves.WaveformError):
        osc.window(time, time, 2e-9, 3e-9)


def pwl_points(line):
    numbers = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    return list(zip(numbers[::2], numbers[1::2]))


def test_code_bits_reach_their_own_sources():
    lines = osc.code_sources([(0.0, 0, 0), (10e-9, 16, 1)], 1.8)
    sources = {line.split()[0]: pwl_points(line) for line in lines if line.startswith("v")}
    assert sources["vc4"][-1] == pytest.approx((10e-9 + osc.EDGE, 1.8))
    assert sources["vf0"][-1] == pytest.approx((10e-9 + osc.EDGE, 1.8))
    for quiet in ("vc0", "vc3", "vf1", "vf5"):
        assert all(volts == 0 for _, volts in sources[quiet])


def test_sweep_visits_every_band_edge_in_time_order():
    steps, stop = osc.schedule()
    codes = {(coarse, fine) for coarse, fine, _, _ in steps}
    assert all((code, 0) in codes and (code, osc.FINE_TOP) in codes for code in range(osc.COARSE_TOP + 1))
    starts = [start for *_, start in steps]
    assert starts == sorted(starts) and stop > starts[-1]


def test_resonance_q_of_a_known_tank():
    frequency = np.linspace(2.5e9, 3.9e9, 2001)
    centre, q = 3.2e9, 9.0
    detune = frequency / centre - centre / frequency
    magnitude = 100 / np.sqrt(1 + (q * detune) ** 2)
    assert osc.resonance_q(frequency, magnitude) == pytest.approx(q, rel=1e-2)


def test_resonance_without_both_edges_fails():
    frequency = np.linspace(3.0e9, 3.4e9, 101)
    with pytest.raises(waves.WaveformError):
        osc.resonance_q(frequency, frequency / 1e9)


def known_tank(centre=3.2e9, q=9.0):
    frequency = np.linspace(2.6e9, 4.0e9, 281)
    detune = frequency / centre - centre / frequency
    return frequency, 300 / np.sqrt(1 + (q * detune) ** 2)


def test_tank_q_is_a_share_of_the_coil_q_at_the_peak():
    frequency, impedance = known_tank(3.2e9, 9.0)
    # the coil's q rises with frequency, 12 at the tank's peak
    coil_q = 12 * frequency / 3.2e9
    loaded, share = osc.tank_figures(frequency, impedance, coil_q)
    assert loaded == pytest.approx(9.0, rel=1e-2)
    assert share == pytest.approx(0.75, rel=1e-2)


def test_tank_share_follows_the_peak_not_the_sweep_ends():
    frequency, impedance = known_tank(3.5e9, 9.0)
    coil_q = 12 * frequency / 3.2e9
    _, share = osc.tank_figures(frequency, impedance, coil_q)
    assert share == pytest.approx(9.0 / (12 * 3.5 / 3.2), rel=1e-2)


def test_garbled_coil_q_fails():
    frequency, impedance = known_tank()
    with pytest.raises(waves.WaveformError):
        osc.tank_figures(frequency, impedance, np.full_like(frequency, np.nan))
    with pytest.raises(waves.WaveformError):
        osc.tank_figures(frequency, impedance, -np.ones_like(frequency))
    with pytest.raises(waves.WaveformError):
        osc.tank_figures(frequency, impedance, np.ones(10))


def test_tank_deck_keeps_the_cores_off_and_the_code_at_mid():
    corner = {"name": "tt", "vdd": 1.8, "header": "h.spice", "netlist": "n.spice"}
    lines = osc.tank_deck(corner).splitlines()
    tail = next(line for line in lines if line.startswith("xtail"))
    # every tail bit low and the mirror gate on ground
    assert tail.split()[1:6] == ["0"] * 5
    sources = {line.split()[0]: float(line.split()[3]) for line in lines if line.startswith(("vc", "vf"))}
    assert sources["vc4"] == 1.8 and sources["vf5"] == 1.8
    assert all(value == 0 for name, value in sources.items() if name not in ("vc4", "vf5"))


def test_bench_decks_use_klu():
    corner = {"name": "tt", "vdd": 1.8, "header": "h.spice", "netlist": "n.spice"}
    lines = osc.deck(corner, [(0.0, 16, 32)], True, 10e-9, ["v(ip)"])
    assert any(line.startswith(".options") and "klu" in line.split() for line in lines)


def test_carry_through_four_bits_waits_longer():
    assert osc.coarse_settle(15, 16) == osc.CARRY_SETTLE
    assert osc.coarse_settle(7, 8) == osc.CARRY_SETTLE
    assert osc.coarse_settle(31, 16) == osc.CARRY_SETTLE
    assert osc.coarse_settle(16, 17) == osc.COARSE_SETTLE
    assert osc.coarse_settle(3, 4) == osc.COARSE_SETTLE
    assert osc.CARRY_SETTLE > osc.COARSE_SETTLE


def test_sweep_waits_longer_only_after_a_carry():
    steps, _ = osc.schedule()
    long_waits = [(coarse, fine) for coarse, fine, settle, _ in steps if settle == osc.CARRY_SETTLE]
    assert long_waits == [(8, 0), (16, 0), (24, 0), (osc.MID_COARSE, osc.KV_CODES[0])]


def settling_wave(final=3.2e9, amount=10e6, tau=80e-9, wake=2e-9, stop=200e-9, step=5e-12, wobble=0.0):
    """A tank wave from wake on whose frequency is final + amount exp(-(t - wake) / tau)."""
    time = np.arange(0, stop, step)
    after = np.clip(time - wake, 0, None)
    cycles = final * after + amount * tau * (1 - np.exp(-after / tau))
    cycles += wobble / (2 * np.pi * 20e6) * np.sin(2 * np.pi * 20e6 * after)
    return time, 0.5 * np.sin(2 * np.pi * cycles) * (time > wake)


@pytest.mark.parametrize("tau", [40e-9, 80e-9])
@pytest.mark.parametrize("sign", [1, -1])
def test_restart_of_a_known_exponential_past_the_run(tau, sign):
    time, wave = settling_wave(amount=sign * 10e6, tau=tau)
    restart, final = osc.restart_time(time, wave, 2e-9, 100e3)
    # 10 MHz falls to 100 kHz in tau ln(100), past the run's end for the longer tau
    assert restart == pytest.approx(tau * np.log(100), rel=0.02)
    assert final == pytest.approx(3.2e9, abs=5e3)


def test_restart_that_settles_inside_the_run():
    time, wave = settling_wave(amount=10e6, tau=12e-9)
    restart, _ = osc.restart_time(time, wave, 2e-9, 100e3)
    assert restart == pytest.approx(12e-9 * np.log(100), rel=0.05)


def test_restart_counts_from_the_wake():
    time, wave = settling_wave(tau=40e-9, wake=30e-9, stop=230e-9)
    restart, _ = osc.restart_time(time, wave, 30e-9, 100e3)
    assert restart == pytest.approx(40e-9 * np.log(100), rel=0.02)


def test_garbled_restart_runs_fail():
    time, wave = settling_wave()
    with pytest.raises(waves.WaveformError):
        osc.restart_time(time, np.where(time > 1e-7, np.nan, wave), 2e-9, 100e3)
    with pytest.raises(waves.WaveformError):
        osc.restart_time(time[time < 40e-9], wave[time < 40e-9], 2e-9, 100e3)
    with pytest.raises(waves.WaveformError):
        osc.restart_time(time, np.zeros_like(time), 2e-9, 100e3)
    with pytest.raises(waves.WaveformError):
        osc.restart_time(time, wave, 2e-9, 0.0)
    with pytest.raises(waves.WaveformError):
        osc.restart_time(time, wave[:-1], 2e-9, 100e3)


def test_a_frequency_that_is_not_one_exponential_fails():
    # a 1 MHz wobble at 20 MHz on top of the settling
    time, wave = settling_wave(wobble=1e6)
    with pytest.raises(waves.WaveformError):
        osc.restart_time(time, wave, 2e-9, 100e3)


def test_thermal_kick_puts_the_tank_thermal_level_on_the_i_tank():
    level, capacitance = osc.thermal_level(27.0)
    # kT/C of 1.24 pF at 300 K
    assert capacitance == pytest.approx(1.237e-12, rel=1e-2)
    assert level == pytest.approx(57.8e-6, rel=1e-2)
    line, = osc.restart_kick({"temp": 27.0}, 3e-9)
    assert line.startswith("ikr in ip ")
    points = pwl_points(line)
    charge = np.trapezoid([current for _, current in points], [at for at, _ in points])
    assert charge / capacitance == pytest.approx(level, rel=1e-3)


def test_restart_deck_leaves_standby_at_the_wake():
    corner = {"name": "tt", "vdd": 1.8, "temp": 27.0, "header": "h.spice", "netlist": "n.spice"}
    deck = osc.restart_deck(corner)
    lines = deck.splitlines()
    enable = next(line for line in lines if line.startswith("ven "))
    assert pwl_points(enable)[:2] == [(0.0, 0.0), (osc.WAKE, 0.0)]
    tail = next(line for line in lines if line.startswith("xtail "))
    assert tail.split()[6] == "en"
    buffers = [line for line in lines if line.startswith("xb") and line.endswith("cmlbuf")]
    assert len(buffers) == 4 and all(line.split()[6] == "en" for line in buffers)
    assert not any(line.startswith(("iki ", "ikq ")) for line in lines)
