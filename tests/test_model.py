import numpy as np
import pytest

from bamquad import control, model, zloop

KV = 0.445e6
BAND_STEP = 16e6
STEP = 6.56e-12


def parameters(kv=KV, step=STEP, lock=30.3, band=14, **given):
    c = 2 * kv / model.FOSC ** 3
    b = 2 * BAND_STEP / model.FOSC ** 3
    a = model.FOSC ** -2 - b * band - c * lock
    return model.Parameters(name="test", tank=(a, b, c), step=step, delta=given.pop("delta", 1.2 * step / 7), **given)


# oscillator and tdc

def test_tank_gives_kv_and_lock_code():
    p = parameters()
    assert p.band() == 14
    assert p.lock_code(14) == pytest.approx(30.3, abs=1e-6)
    assert p.kv(14, 30.3) == pytest.approx(KV, rel=1e-3)
    assert p.frequency(14, 31) < p.frequency(14, 30) < p.frequency(13, 30)


def test_tdc_reads_quadrant_and_count():
    p = parameters(step=model.TOSC / 40)
    quad, vern = model.tdc_read(0.3, p)
    assert quad == control.QUADRANT_CODES[1]
    assert vern == (1 << 8) - 1
    quad, vern = model.tdc_read([0.01, 0.26, 0.74, 0.99], p)
    assert list(quad) == [control.QUADRANT_CODES[q] for q in (0, 1, 2, 3)]
    assert list(vern) == [(1 << 9) - 1, (1 << 9) - 1, 0, 0]


def test_tdc_offset_and_range():
    p = parameters(step=model.TOSC / 40, offset=2)
    assert model.tdc_count(0.3, p)[1] == 10
    p = parameters(step=model.TOSC / 40, offset=16)
    assert model.tdc_count(0.001, p)[1] == control.VERN_N


def test_parameters_refuse_garbled_values():
    with pytest.raises(model.ModelError):
        parameters(step=-1e-12)
    with pytest.raises(model.ModelError):
        parameters(step=2e-12)
    with pytest.raises(model.ModelError):
        model.Parameters(name="test", tank=(1.0, np.nan, 1.0), step=STEP)
    with pytest.raises(model.ModelError):
        parameters(delta=3 * STEP)


def test_parameters_take_the_nq_of_ff_and_refuse_a_wider_one():
    # ff's 17.1 codes a quadrant fit the logic's 9-bit field; 32 codes do not
    assert parameters(step=model.TOSC / 4 / 17.1).nq_logic == pytest.approx(17.125)
    with pytest.raises(model.ModelError, match="9-bit"):
        parameters(step=model.TOSC / 4 / 32.0)


# loop

def test_step_response_follows_the_z_domain_loop():
    p = parameters()
    result = model.trajectory(p, 100e-12, 200)
    linear = 100e-12 * zloop.step_response(KV, *p.gains(), model.FREF, 200)
    assert result["error"][0] == pytest.approx(100e-12, abs=0.5e-12)
    assert np.max(np.abs(result["error"] - linear)) < 4e-12
    assert np.max(np.abs(result["error"][150:])) < 5e-12


def test_step_response_takes_two_cycles_to_act():
    p = parameters(lock=30.0)
    error = model.trajectory(p, -80e-12, 6)["error"]
    assert np.allclose(error[:3], -80e-12, atol=0.3e-12)
    assert error[3] > -75e-12


def test_sigma_delta_fine_code_holds_the_fraction():
    p = parameters(lock=30.3)
    result = model.trajectory(p, 0.0, 2000)
    fine = result["fine"][500:]
    assert set(np.unique(fine)) <= {29.0, 30.0, 31.0, 32.0}
    assert np.mean(fine) == pytest.approx(30.3, abs=0.03)


def test_lock_phase_is_mid_quadrant():
    p = parameters()
    lock = model.lock_phase(p)
    assert 0.3 < lock < 0.45


def test_linear_limit_gives_the_z_domain_bandwidth():
    # a large modulation with the fine code's fraction and the dither delay applied exactly
    p = parameters()
    options = model.Options(integer_fine=False, dither_matched=True)
    loop, lock = model.locked_loop(p, options=options)
    frequencies = np.array(model.MODULATION_BINS) * model.FREF / model.ANALYSED
    gains = np.array([model.modulation_gain(loop, lock, f, 40e-12) for f in frequencies])
    bandwidth, peaking = model.bandwidth_peaking(frequencies, 20 * np.log10(np.abs(gains)))
    expected, expected_peaking = zloop.response(KV, *p.gains(), model.FREF)
    assert bandwidth == pytest.approx(expected, rel=0.03)
    assert peaking == pytest.approx(expected_peaking, abs=0.2)
    # the output follows the reference in phase at low frequency
    assert abs(np.angle(gains[0])) < np.radians(20)


def test_bandwidth_and_peaking_of_a_known_response():
    frequencies = np.array([0.5e6, 1e6, 2e6, 4e6])
    bandwidth, peaking = model.bandwidth_peaking(frequencies, np.array([1.0, 0.0, -3.0, -9.0]))
    assert bandwidth == pytest.approx(2e6, rel=1e-9)
    assert peaking == pytest.approx(1.0)
    bandwidth, _ = model.bandwidth_peaking(frequencies, np.array([0.0, -1.0, -5.0, -9.0]))
    assert bandwidth == pytest.approx(1e6 * 2 ** 0.5, rel=1e-9)


def test_bandwidth_refuses_garbled_responses():
    with pytest.raises(model.ModelError):
        model.bandwidth_peaking([1e6, 2e6, 3e6], [0.0, -1.0, -2.0])
    with pytest.raises(model.ModelError):
        model.bandwidth_peaking([1e6, 2e6, 3e6], [0.0, np.nan, -5.0])
    with pytest.raises(model.ModelError):
        model.bandwidth_peaking([3e6, 2e6, 1e6], [0.0, -1.0, -5.0])


def test_settle_time():
    error = np.r_[np.full(5, 50e-12), np.full(40, 1e-12)]
    assert model.settle_time(error) == pytest.approx(5 * model.TREF)
    with pytest.raises(model.NoLock):
        model.settle_time(np.r_[np.full(40, 1e-12), np.full(5, 50e-12)])
    assert model.held(error)
    assert not model.held(np.r_[np.full(40, 1e-12), np.full(5, 50e-12)])


def test_settle_time_fails_on_garbled_errors():
    with pytest.raises(model.ModelError) as caught:
        model.settle_time(np.full(20, 1e-12))
    assert not isinstance(caught.value, model.NoLock)
    with pytest.raises(model.ModelError) as caught:
        model.settle_time(np.r_[np.full(40, 1e-12), np.nan])
    assert not isinstance(caught.value, model.NoLock)


# noise

def test_white_fm_accumulates_as_c_tau():
    c = 1e-18
    drift, _, _ = model.draws(model.Noise(white_fm=c), 20000, 3)
    assert np.var(drift) * model.TOSC ** 2 == pytest.approx(c * model.TREF, rel=0.05)


def test_flicker_fm_has_its_spectrum():
    coefficient = 1e12
    drift, _, _ = model.draws(model.Noise(flicker_fm=coefficient), 2 ** 16, 4)
    frequency_noise = drift / model.TREF
    spectrum = np.abs(np.fft.rfft(frequency_noise)) ** 2 * 2 * model.TREF / frequency_noise.size
    bins = np.fft.rfftfreq(frequency_noise.size, model.TREF)
    band = (bins > 1e5) & (bins < 1e6)
    assert np.mean(spectrum[band] * bins[band]) == pytest.approx(coefficient, rel=0.3)


# block-run measurements

from bamquad import model_blocks as blocks  # noqa: E402


def test_tank_fit_recovers_the_inverse_square_law():
    a, b, c = 8.0e-20, 1.2e-21, 3.2e-23
    codes = [(0, 16), (0, 48), (31, 16), (31, 48), (16, 32)]
    found = {code: (a + b * code[0] + c * code[1]) ** -0.5 for code in codes}
    (fa, fb, fc), misfit = blocks.tank_fit(found)
    assert (fa, fb, fc) == pytest.approx((a, b, c), rel=1e-6)
    assert misfit < 1.0
    assert blocks.kv_at(found, 0) > blocks.kv_at(found, 31) > 0


def test_tank_fit_refuses_too_few_codes_and_a_rising_bank():
    with pytest.raises(blocks.BlockError):
        blocks.tank_fit({(0, 16): 3.5e9, (0, 48): 3.49e9})
    with pytest.raises(blocks.BlockError):
        blocks.tank_fit({(0, 16): 3.5e9, (0, 48): 3.51e9, (31, 16): 2.9e9})
    with pytest.raises(blocks.BlockError):
        blocks.kv_at({(5, 16): 3.2e9, (5, 48): 3.21e9}, 5)


def test_phase_steps_recover_known_shifts():
    period = 312.5e-12
    kicks = np.array([2.1e-9, 3.45e-9, 4.9e-9])
    shifts = np.array([0.8e-12, -1.5e-12, 0.3e-12])
    count = np.arange(30)
    crossings = 1e-9 + count * period + 2e-15 * count ** 2
    for at, shift in zip(kicks, shifts):
        crossings = crossings + shift * (crossings > at)
    found, fitted = blocks.phase_steps(crossings, kicks)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert fitted == pytest.approx(period, rel=1e-6)
    with pytest.raises(blocks.BlockError):
        blocks.phase_steps(crossings[:4], kicks)


def test_sensitivity_undoes_the_alternating_signs():
    period = 312.5e-12
    kicks = 2e-9 + np.arange(6) * (4 + 1 / 6) * period
    charge = 1e-14
    true = 3e11 * np.cos(2 * np.pi * ((kicks - 1e-9) / period % 1))
    shifts = -true * charge * blocks.kick_sign(np.arange(6)) * period / (2 * np.pi)
    time = np.arange(0, 12e-9, period / 100)
    phase = (time - 1e-9) / period
    for at, shift in zip(kicks, shifts):
        phase = phase - shift / period * (time > at)
    record = {"time": time, "vi": np.sin(2 * np.pi * phase)}
    x, h, fitted = blocks.sensitivity(kicks, record, charge)
    order = np.argsort((kicks - 1e-9) / period % 1)
    assert h == pytest.approx(true[order], rel=0.02)
    assert x == pytest.approx(((kicks - 1e-9) / period % 1)[order], abs=0.01)


def test_restart_time_from_exponential_growth():
    frequency = 3.2e9
    time = np.arange(0, 20e-9, 1 / frequency / 60)
    rate, final, start = 1e9, 0.5, 5e-3
    amplitude = final / (1 + (final / start - 1) * np.exp(-rate * time))
    value = amplitude * np.sin(2 * np.pi * frequency * time)
    restart, growth, settled = blocks.restart_time(time, value, 0.0, frequency, 27, 15e-9)
    assert growth == pytest.approx(rate, rel=0.05)
    assert settled == pytest.approx(final, rel=0.01)
    capacitance = 1 / ((2 * np.pi * frequency) ** 2 * blocks.TANK_INDUCTANCE)
    thermal = np.sqrt(blocks.BOLTZMANN * 300.15 / capacitance)
    expected = np.log(9 * (final / thermal - 1)) / rate
    assert restart == pytest.approx(expected, rel=0.05)


def test_restart_time_fails_without_growth():
    time = np.arange(0, 10e-9, 5e-12)
    value = 0.5 * np.sin(2 * np.pi * 3.2e9 * time)
    with pytest.raises(blocks.BlockError):
        blocks.restart_time(time, value, 0.0, 3.2e9, 27, 5e-9)


def test_oscillator_noise_of_a_known_sensitivity():
    phase = np.arange(16) / 16
    response = 2e11 * np.sin(2 * np.pi * phase)
    white = np.full(16, 1e-22)
    c, flicker = blocks.oscillator_noise(phase, response, white, np.zeros(16), 0.0, nodes=1)
    frequency_noise = 0.5 * 2e11 ** 2 * 1e-22 / (4 * np.pi ** 2)
    assert c == pytest.approx(frequency_noise / (2 * 3.2e9 ** 2), rel=1e-6)
    assert flicker == pytest.approx(0.0, abs=1e-30)
    # noise only where the sensitivity is zero does nothing
    quiet = np.where(np.isin(np.arange(16), (0, 8)), 1e-22, 0.0)
    assert blocks.oscillator_noise(phase, response, quiet, np.zeros(16), 0.0, nodes=1)[0] == pytest.approx(0, abs=1e-30)
    # flicker converts through the mean of h sqrt(K)
    offset = 1e11 + 0 * phase
    _, flicker = blocks.oscillator_noise(phase, offset, white, np.full(16, 4e-16), 0.0, nodes=1)
    assert flicker == pytest.approx((1e11 * 2e-8) ** 2 / (4 * np.pi ** 2), rel=1e-6)


def test_phase_noise_of_white_fm():
    c = 1e-19
    level = blocks.phase_noise_dbc(1e6, c, 0.0)
    assert level == pytest.approx(10 * np.log10(3.2e9 ** 2 * c / 1e12), abs=1e-9)
    assert blocks.phase_noise_dbc(1e5, c, 0.0) == pytest.approx(level + 20, abs=1e-9)


def test_core_device_line(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nXM1 a b a b sky130_fd_pr__nfet_01v8 L=1 W=1\n.ends\n"
                       ".subckt qvco_core tp tn bp bn vtail vb vbody vdd vss\n"
                       "XM1 tp g1 vtail w1 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=360 nf=36\n"
                       "+ sa=0 sb=0 m=1\nXC1 tn g1 sky130_fd_pr__cap_mim_m3_1 W=30 L=30\n.ends\n")
    assert blocks.core_device(netlist) == "xm1 d g s b sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=360 nf=36 sa=0 sb=0 m=1"
    netlist.write_text(".subckt qvco_core tp tn\n.ends\n")
    with pytest.raises(blocks.BlockError):
        blocks.core_device(netlist)


# jitter and relock

def test_integrated_white_spectrum():
    frequency = np.linspace(0, 50e6, 5001)
    spectrum = np.full(frequency.size, 1e-30)
    assert model.integrated(frequency, spectrum) == pytest.approx(np.sqrt(1e-30 * (50e6 - 10e3)), rel=1e-6)


def test_tdc_quantisation_through_the_loop():
    p = parameters()
    frequency = np.linspace(0, 50e6, 4097)
    spectra = model.source_spectra(p, frequency)
    # the loop passes the TDC's white noise at low offsets and the oscillator's at high ones
    assert spectra["tdc quantisation"][1] == pytest.approx(STEP ** 2 / 12 * 2 / model.FREF, rel=0.02)
    assert spectra["tdc quantisation"][-1] < 0.1 * spectra["tdc quantisation"][1]
    kv = p.kv(14, 30.3)
    assert spectra["fine-step quantisation"][-1] == pytest.approx(
        (kv * model.TREF / model.FOSC) ** 2 / 12 * 2 / model.FREF, rel=0.3)


def test_fitted_gain_finds_a_known_factor():
    p = parameters()
    frequencies = np.array([0.3e6, 0.6e6, 1e6, 2e6, 3e6])
    level = 20 * np.log10(np.abs(zloop.closed_loop(frequencies, KV, *p.gains(), model.FREF, tdc_gain=1.2)))
    assert model.fitted_gain(p, frequencies, level) == pytest.approx(1.2, abs=0.011)


def test_worst_relock_picks_the_longest(monkeypatch):
    p = parameters(restart=10e-9)
    for times in ([1e-6, 2e-6, 0.5e-6], [2e-6, 1e-6, 0.5e-6]):
        by_phase = dict(zip(np.arange(3) / 3 - 0.5, times))
        monkeypatch.setattr(model, "relock", lambda parameters, phase, seed: by_phase[phase])
        worst, phase = model.worst_relock(p, phases=3)
        assert worst == 2e-6
        assert by_phase[phase] == 2e-6


def test_relock_from_a_late_restart():
    p = parameters(restart=10e-9)
    time = model.relock(p, 0.25)
    assert 0.1e-6 < time < 2e-6
    assert time < model.relock_length(p)


def test_relock_that_does_not_settle_reads_the_run_length(monkeypatch):
    p = parameters(restart=10e-9)
    errors = np.full(model.RELOCK_CYCLES, 1e-12)
    errors[-5] = 40e-12
    monkeypatch.setattr(model, "trajectory", lambda *args, **given: {"error": errors})
    length = model.relock_length(p)
    # wake wait of one edge, two preset edges, the settling edges and the run itself
    assert length == pytest.approx((1 + 2 + control.SETTLE - 1 + model.RELOCK_CYCLES) * model.TREF)
    assert model.relock(p, 0.25) == length


# jitter of a run

def window_sine(amplitude, cycles=model.SEGMENT, period=37):
    return amplitude * np.sin(2 * np.pi * np.arange(cycles) / period)


def test_locked_run_gives_the_spectrum_jitter():
    timing = np.random.default_rng(1).standard_normal(3 * model.SEGMENT) * 1e-12
    frequency = np.linspace(0, 50e6, 4097)
    spectrum = np.full(frequency.size, 1e-30)
    jitter, locked = model.run_jitter(timing, frequency, spectrum)
    assert locked
    assert jitter == pytest.approx(model.integrated(frequency, spectrum), rel=1e-9)


def test_unlocked_run_gives_the_rms_of_its_last_window():
    frequency = np.linspace(0, 50e6, 4097)
    spectrum = np.full(frequency.size, 1e-30)
    # 60 ps early in the run, 30 ps over the last window: 30 / sqrt(2) ps
    timing = np.r_[window_sine(60e-12), window_sine(30e-12)]
    jitter, locked = model.run_jitter(timing, frequency, spectrum)
    assert not locked
    assert jitter == pytest.approx(30e-12 / np.sqrt(2), rel=0.01)
    # a run off its frequency slips cycles; wrapped, its error is uniform over a cycle
    slipping = np.arange(2 * model.SEGMENT) * 1.3e-12
    jitter, locked = model.run_jitter(slipping, frequency, spectrum)
    assert not locked
    assert jitter == pytest.approx(model.TOSC / np.sqrt(12), rel=0.02)


def test_a_lock_lost_late_in_the_run_is_unlocked():
    timing = np.r_[np.zeros(2 * model.SEGMENT), np.full(20, 15e-12)]
    jitter, locked = model.run_jitter(timing, [0.0, 1e6], [1e-30, 1e-30])
    assert not locked
    assert jitter == pytest.approx(15e-12 * np.sqrt(20 / model.SEGMENT), rel=1e-6)


def test_run_jitter_fails_on_garbled_input():
    frequency, spectrum = [0.0, 1e6], [1e-30, 1e-30]
    with pytest.raises(model.ModelError):
        model.run_jitter(np.zeros(model.SEGMENT - 1), frequency, spectrum)
    with pytest.raises(model.ModelError):
        model.run_jitter(np.r_[np.zeros(model.SEGMENT), np.nan], frequency, spectrum)
    with pytest.raises(model.ModelError):
        model.run_jitter(np.zeros((2, model.SEGMENT)), frequency, spectrum)


def test_locked_code_sequence_dithers_around_the_lock_code():
    p = parameters(lock=30.3, noise=model.Noise(white_fm=1e-19, tdc=0.3e-12))
    coarse, fine = model.locked_codes(p, 3000)
    assert set(coarse) == {14}
    assert fine.dtype.kind == "i"
    assert np.mean(fine) == pytest.approx(30.3, abs=0.05)
    assert {30, 31} <= set(np.unique(fine))


def test_tdc_parameters_from_calibrate(monkeypatch):
    corner = {"name": "tt"}
    asked = []

    def calibrate(corner, window=False, pieces=1):
        asked.append((window, pieces))
        return {"nq": 12.0, "seam": -3.0, "step_ps": 6.5, "delta_codes": 0.16, "cpu_s": 90.0}

    monkeypatch.setattr(blocks.tdc, "calibrate", calibrate)
    step, offset, delta, cpu = blocks.tdc_parameters(corner)
    assert (step, offset, cpu) == (6.5e-12, 3.0, 90.0)
    assert delta == pytest.approx(0.16 * 6.5e-12)
    # the continuous ramp, its reads split as the loop's windowed one
    assert asked == [(False, blocks.tdc.CALIBRATION_PIECES)]
    monkeypatch.setattr(blocks.tdc, "calibrate", lambda corner, pieces=1: {"nq": 12.0, "seam": 0.0})
    with pytest.raises(KeyError):
        blocks.tdc_parameters(corner)


def test_bench_fails_outside_signoff():
    import os
    import subprocess
    import sys

    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "bamquad.model"], env=environment, capture_output=True, text=True,
                          cwd=str(__import__("pathlib").Path(__file__).resolve().parents[1]))
    assert done.returncode != 0
    assert "model bench failed" in done.stderr


def test_set_point_stays_mid_quadrant_with_a_code_offset():
    for offset in (0.0, 4.5):
        p = parameters(offset=offset)
        quarter, count = model.set_point(p)
        lock = model.lock_phase(p)
        assert quarter == 1
        assert 0.25 + 0.3 * 0.25 < lock < 0.5 - 0.3 * 0.25


def test_restart_time_fails_while_the_amplitude_still_grows():
    frequency = 3.2e9
    time = np.arange(0, 20e-9, 1 / frequency / 60)
    amplitude = 0.5 / (1 + 99 * np.exp(-0.3e9 * time))
    value = amplitude * np.sin(2 * np.pi * frequency * time)
    with pytest.raises(blocks.BlockError):
        blocks.restart_time(time, value, 0.0, frequency, 27, 15e-9)


def test_roughness_of_a_smooth_and_a_rough_sensitivity():
    phase = np.arange(20) / 20 + 0.01
    smooth = 3e11 * np.cos(2 * np.pi * phase) + 5e10
    assert blocks.roughness(phase, smooth) < 1e-6
    rough = smooth + 3e11 * (-1) ** np.arange(20)
    assert blocks.roughness(phase, rough) > 0.5
    with pytest.raises(blocks.BlockError):
        blocks.roughness(phase[:5], smooth[:5])


def test_cold_lock_runs_the_logic_from_reset():
    from bamquad import logic_cases

    time, band, settled, failures = model.cold_lock(logic_cases.corner_parameters("tt"))
    # bias wait 1 us, five 4 us search windows, normalisation and acquisition: between 20 and 50 us
    assert 20e-6 < time < 50e-6
    assert 0 <= band <= 31
    assert settled
    assert failures == []


def test_cold_lock_that_cannot_succeed_reads_the_run_length():
    from bamquad import logic_cases

    time, _, settled, failures = model.cold_lock(logic_cases.band_parameters(32, 36), cycles=3600)
    assert not settled
    assert time == pytest.approx(3600 * model.TREF)
    assert failures


def test_bench_prints_its_figures_when_the_loop_does_not_lock(monkeypatch, tmp_path, capsys):
    from bamquad import spice

    p = parameters(restart=10e-9, noise=model.Noise(white_fm=1e-19))
    monkeypatch.setenv("SIGNOFF_COIL_Q", "10")
    monkeypatch.setattr(spice, "corner", lambda: {"name": "ss", "folder": tmp_path})
    monkeypatch.setattr(model, "corner_parameters", lambda corner, quality: (p, {"band": 14}))
    frequencies = np.array([0.5e6, 1e6, 2e6, 4e6])
    monkeypatch.setattr(model, "response", lambda parameters, noise: (frequencies, np.zeros(4)))
    monkeypatch.setattr(model, "worst_relock", lambda parameters: (model.relock_length(parameters), 0.25))
    monkeypatch.setattr(model, "cold_lock", lambda parameters: (60e-6, 14, False, ["never locked"]))
    slipping = np.arange(model.JITTER_CYCLES) * 1.3e-12
    frequency = np.linspace(0, 50e6, model.SEGMENT // 2 + 1)
    monkeypatch.setattr(model, "output_spectrum",
                        lambda parameters, noise, seed: (frequency, np.full(frequency.size, 1e-30), slipping))
    assert model.main() == 0
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["jitter_ps"]) == pytest.approx(model.TOSC / np.sqrt(12) * 1e12, rel=0.02)
    assert figures["jitter_locked"] == "0"
    assert float(figures["cold_lock_us"]) == pytest.approx(60.0)
    assert figures["cold_lock_settled"] == "0"
    assert float(figures["relock_us"]) == pytest.approx(model.relock_length(p) * 1e6)
    assert figures["relock_settled"] == "0"
    assert "bandwidth_mhz" not in figures
    assert "loop_gain_fit" in figures
    assert "bandwidth:" in err and "cold lock:" in err and "jitter:" in err
    assert (tmp_path / "phase_noise.npz").exists()


def test_a_locked_model_run_keeps_its_spectrum_jitter():
    p = parameters(noise=model.Noise(white_fm=1e-19, tdc=0.3e-12))
    frequency, spectrum, timing = model.output_spectrum(p, p.noise, cycles=2 * model.SEGMENT)
    jitter, locked = model.run_jitter(timing, frequency, spectrum)
    assert locked
    assert jitter == model.integrated(frequency, spectrum)
    assert 0.2e-12 < jitter < 3e-12


def test_bench_fails_on_a_missing_or_garbled_input(monkeypatch, tmp_path):
    from bamquad import spice

    monkeypatch.setattr(spice, "corner", lambda: {"name": "ss", "folder": tmp_path})
    monkeypatch.delenv("SIGNOFF_COIL_Q", raising=False)
    with pytest.raises(model.ModelError, match="SIGNOFF_COIL_Q"):
        model.main()
    monkeypatch.setenv("SIGNOFF_COIL_Q", "10")

    def rough(corner, quality):
        raise model.ModelError("h(x) misses its first harmonics by 80% of its rms")

    monkeypatch.setattr(model, "corner_parameters", rough)
    with pytest.raises(model.ModelError, match="harmonics"):
        model.main()
