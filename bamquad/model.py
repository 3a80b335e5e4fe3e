import copy
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np
from scipy import signal

from bamquad import control, logic_cases, zloop
from bamquad.phase_domain import (FOSC, FREF, KV_NOMINAL, N, TOSC, TREF, ModelError, Noise, NoLock,  # noqa: F401
                                  Parameters, band_of, decoded, dither_weights, frequency_of, lock_code_of,
                                  lock_phase, set_point, tdc_count, tdc_read, wrapped)

FINE_TOP = 63
COARSE_MID = 16
LOCK_LIMIT = 10e-12
HOLD = 30
SEED = 20260
WORKERS = 3


# loop

@dataclass
class Options:
    """Quantisers that can be made ideal, to split the noise by source.

    With the dither matched, each dither code delays the TDC's reference by exactly the preset
    g_d, which the logic's seven fraction bits hold, so only its LMS steps and its rounding to
    sixteenths of a code remain.
    """
    integer_fine: bool = True
    dither_matched: bool = False


class Loop:
    """The oscillator, TDC and dither delay around the logic's bit-exact copy, one reference cycle a step.

    phase is the oscillator's phase in cycles against an ideal 3.2 GHz clock at the nominal
    reference edge, and the TDC reads it at the reference edge plus its modulation and dither
    delay.
    """

    def __init__(self, parameters, settings, phase, options=None, seed=SEED):
        self.parameters = parameters
        self.settings = settings
        self.options = options or Options()
        self.logic = control.Control()
        self.phase = phase
        self.dither = 0
        self.coarse, self.fine, self.exact = settings.preset_coarse, settings.preset_fine, float(settings.preset_fine)
        self.residue = 0
        self.rng = np.random.default_rng(seed)

    def sample(self, shift):
        """TDC code at this edge, with the reference shifted by shift seconds."""
        p = self.parameters
        if self.options.dither_matched:
            preset = control.signed(self.settings.preset_dither_gain, control.DITHER_GAIN_BITS)
            delay = self.dither * preset / 2 ** zloop.DITHER_FRACTION_BITS * p.step
        else:
            delay = self.dither * p.delta
        quad, vern = tdc_read(self.phase + (shift + delay) / TOSC, p)
        return int(quad), int(vern)

    def edge(self, shift=0.0, preset=False, reset=False):
        outputs = self.logic.cycle(self.sample(shift), self.settings, preset_load=preset, rst_n=not reset)
        residue = self.logic.state.residue
        self.exact = outputs.fine + (residue - self.residue) / 2 ** control.FRAC
        self.coarse, self.fine, self.residue = outputs.coarse, outputs.fine, residue
        self.dither = outputs.dither
        return outputs

    def advance(self, drift=0.0):
        """Move the phase on by one reference cycle at the present codes; drift is added in cycles."""
        fine = self.fine if self.options.integer_fine else self.exact
        self.phase += (self.parameters.frequency(self.coarse, fine) - FOSC) * TREF + drift


def settings(parameters, coarse, fine, integral, dither_gain=None):
    """Presets and gains as the logic takes them; integral in fine codes."""
    alpha, rho = parameters.gains()
    gain_p, gain_i = zloop.fixed_gains(alpha, rho, parameters.nq_logic)
    quarter, count = set_point(parameters)
    gain = parameters.delta / parameters.step if dither_gain is None else dither_gain
    return control.Settings(
        preset_coarse=int(coarse), preset_fine=int(np.clip(round(fine), 0, FINE_TOP)),
        preset_integral=int(np.clip(round(integral * 16), 0, 1023)), preset_tail=11,
        preset_dither_gain=int(round(gain * 2 ** zloop.DITHER_FRACTION_BITS)) & 0x3FF,
        cal_nq=int(round(parameters.nq_logic * 16)), set_quadrant=quarter, set_count=count,
        gain_p=gain_p, gain_i=gain_i)


def start(parameters, phase, coarse, fine, integral, options=None, seed=SEED):
    """A loop after reset, presets and the settling wait, with its first sample due at the next edge.

    The phase is held over the presets, so that phase is where the first sample finds the oscillator.
    """
    loop = Loop(parameters, settings(parameters, coarse, fine, integral), phase, options, seed)
    loop.edge(reset=True)
    while loop.logic.state.hold[0]:
        loop.edge()
    for _ in range(2):
        loop.edge(preset=True)
    for _ in range(control.SETTLE - 1):
        loop.edge()
    return loop


def run(loop, cycles, shifts=None, noise=None, seed=SEED):
    """Run cycles reference cycles; returns the phase at each edge (cycles) and the codes after it.

    shifts moves each reference edge (s), and noise draws the oscillator, TDC and reference
    noise of those cycles from seed.
    """
    shifts = np.zeros(cycles) if shifts is None else np.asarray(shifts, float)
    if shifts.shape != (cycles,):
        raise ModelError(f"{shifts.size} reference shifts for {cycles} cycles")
    drift, tdc, reference = draws(noise or Noise(), cycles, seed)
    phase, fine, integral, error = (np.empty(cycles) for _ in range(4))
    coarse = np.empty(cycles, int)
    for k in range(cycles):
        phase[k] = loop.phase
        loop.edge(shifts[k] + reference[k] + tdc[k])
        coarse[k], fine[k] = loop.coarse, loop.fine
        integral[k], error[k] = loop.logic.integral, loop.logic.error
        loop.advance(drift[k])
    return {"phase": phase, "coarse": coarse, "fine": fine, "integral": integral, "error": error}


def draws(noise, cycles, seed):
    """Oscillator phase drift (cycles), TDC and reference timing noise (s) for each cycle."""
    rng = np.random.default_rng(seed)
    white = rng.standard_normal(cycles) * np.sqrt(noise.white_fm * TREF) * FOSC
    flicker = flicker_drift(noise.flicker_fm, cycles, rng)
    tdc = rng.standard_normal(cycles) * noise.tdc
    reference = rng.standard_normal(cycles) * noise.reference
    return white + flicker, tdc, reference


def flicker_drift(coefficient, cycles, rng):
    """Phase drift (cycles) a reference cycle from frequency noise S_f = coefficient / f (one-sided)."""
    if coefficient == 0:
        return np.zeros(cycles)
    size = 2 * cycles
    frequency = np.fft.rfftfreq(size, TREF)
    shape = np.zeros_like(frequency)
    shape[1:] = coefficient / frequency[1:]
    spectrum = (rng.standard_normal(frequency.size) + 1j * rng.standard_normal(frequency.size)) * np.sqrt(shape * size / (4 * TREF))
    offset = np.fft.irfft(spectrum, size)[:cycles]
    return offset * TREF


# step responses and lock

def lock_state(parameters):
    """Band, fractional lock code and lock phase of the corner."""
    coarse = parameters.band()
    code = float(parameters.lock_code(coarse))
    if not 0 <= code <= FINE_TOP:
        raise ModelError(f"no fine code puts band {coarse} on {FOSC / 1e9} GHz (code {code:.1f})")
    return coarse, code, lock_phase(parameters)


def trajectory(parameters, start_error, cycles, fine=None, integral=None, coarse=None, noise=None,
               options=None, seed=SEED):
    """Phase error a cycle (s) from a start state, as the loop bench measures it.

    The error is the delay of the oscillator's rising edge against its lock position, so a late
    oscillator reads positive; start_error is its value at the first edge whose sample the logic
    takes. fine and integral (fine codes) default to the lock code, coarse to the band.
    """
    band, code, lock = lock_state(parameters)
    coarse = band if coarse is None else coarse
    fine = code if fine is None else fine
    integral = code if integral is None else integral
    loop = start(parameters, lock - start_error / TOSC, coarse, fine, integral, options, seed)
    result = run(loop, cycles, noise=noise, seed=seed)
    result["error"] = (lock - result["phase"]) * TOSC
    return result


def settle_time(error, limit=LOCK_LIMIT, hold=HOLD):
    """Time (s) from the first edge after which the error stays under limit for the rest of the run;
    a run that is still over limit within its last hold cycles raises NoLock."""
    error = np.abs(np.asarray(error, float))
    if error.size < hold + 1:
        raise ModelError(f"{error.size} cycles are too few to judge a hold of {hold}")
    if not np.all(np.isfinite(error)):
        raise ModelError("a phase error is not a number")
    outside = np.nonzero(error >= limit)[0]
    if outside.size and outside[-1] >= error.size - hold:
        raise NoLock(f"the error is still over {limit * 1e12:.1f} ps within the last {hold} cycles")
    return 0.0 if outside.size == 0 else (outside[-1] + 1) * TREF


def held(error, limit=LOCK_LIMIT, hold=HOLD):
    """True when a run's error stays under limit over its last hold cycles."""
    try:
        settle_time(error, limit, hold)
    except NoLock:
        return False
    return True


# bandwidth

MODULATION = 5e-12
ANALYSED = 8000
SETTLE_CYCLES = 600
MODULATION_BINS = (16, 24, 32, 40, 48, 64, 80, 96, 112, 128, 144, 160, 176, 192, 224, 256)


def locked_loop(parameters, noise=None, options=None, seed=SEED, cycles=SETTLE_CYCLES):
    """A loop started at lock and run until its transients have died."""
    band, code, lock = lock_state(parameters)
    loop = start(parameters, lock, band, code, code, options, seed)
    run(loop, cycles, noise=noise, seed=seed + 1)
    return loop, lock


def locked_codes(parameters, cycles, seed=SEED):
    """Coarse and fine code after each reference edge in lock, with every source of noise on."""
    loop, _ = locked_loop(parameters, parameters.noise, seed=seed)
    result = run(loop, cycles, noise=parameters.noise, seed=seed + 3)
    return result["coarse"], result["fine"].astype(int)


def modulation_gain(loop, lock, frequency, amplitude, noise=None, seed=SEED, cycles=ANALYSED):
    """Complex reference-to-oscillator transfer at frequency, from a sinusoidal phase modulation of
    amplitude seconds on the reference, by correlation over cycles."""
    k = np.arange(cycles)
    carrier = np.exp(2j * np.pi * frequency * k * TREF)
    result = run(copy.deepcopy(loop), cycles, amplitude * carrier.imag, noise, seed)
    output = (lock - result["phase"]) * TOSC
    output -= np.polyval(np.polyfit(k, output, 1), k)
    return 2j * np.mean(output * np.conj(carrier)) / amplitude


def response(parameters, amplitude=MODULATION, noise=None, bins=MODULATION_BINS, seed=SEED, cycles=ANALYSED):
    """Closed-loop magnitude (dB) at frequencies that fit whole periods in the analysed run."""
    loop, lock = locked_loop(parameters, noise, seed=seed)
    frequencies = np.asarray(bins) * FREF / cycles
    gains = np.array([modulation_gain(loop, lock, f, amplitude, noise, seed + 7 * index, cycles)
                      for index, f in enumerate(frequencies)])
    return frequencies, 20 * np.log10(np.abs(gains))


def bandwidth_peaking(frequencies, level):
    """-3 dB frequency, interpolated on a log axis, and peaking (dB, not under 0)."""
    frequencies, level = np.asarray(frequencies, float), np.asarray(level, float)
    if frequencies.shape != level.shape or frequencies.size < 3 or not np.all(np.isfinite(level)):
        raise ModelError("response needs equal finite arrays of three points or more")
    if np.any(np.diff(frequencies) <= 0):
        raise ModelError("modulation frequencies must rise")
    below = np.nonzero((level[:-1] >= -3) & (level[1:] < -3))[0]
    if below.size == 0:
        raise ModelError("the response does not fall through -3 dB within the modulation frequencies")
    i = below[0]
    share = (level[i] + 3) / (level[i] - level[i + 1])
    bandwidth = float(np.exp(np.log(frequencies[i]) + share * np.log(frequencies[i + 1] / frequencies[i])))
    return bandwidth, max(float(np.max(level[:i + 1])), 0.0)


def loop_parameters(kv, step, offset=0.0, delta=None, band_step=16e6, noise=None, name="loop"):
    """Parameters for a loop locked at fine code 32 of coarse 16 with the K_v (Hz a code), vernier
    step (s), code offset and dither step (s) that a bench measured; delta defaults to 1.2 steps
    over 7 codes."""
    c = 2 * kv / FOSC ** 3
    b = 2 * band_step / FOSC ** 3
    a = FOSC ** -2 - b * COARSE_MID - c * 32
    delta = 1.2 * step / 7 if delta is None else delta
    return Parameters(name=name, tank=(a, b, c), step=step, offset=offset, delta=delta, kv_logic=kv,
                      noise=noise or Noise())


# noise and jitter

JITTER_CYCLES = 2 ** 15
SEGMENT = 2 ** 13
JITTER_BAND = (10e3, 50e6)


def output_spectrum(parameters, noise, options=None, seed=SEED, cycles=JITTER_CYCLES):
    """One-sided spectrum (s^2/Hz) of the oscillator's timing error in lock, at the reference rate,
    and the timing error itself (s) at each edge."""
    loop, lock = locked_loop(parameters, noise, options, seed)
    result = run(loop, cycles, noise=noise, seed=seed + 2)
    timing = (lock - result["phase"]) * TOSC
    frequency, spectrum = signal.welch(timing, fs=FREF, nperseg=SEGMENT, detrend="linear")
    return frequency, spectrum, timing


def run_jitter(timing, frequency, spectrum, window=SEGMENT, band=JITTER_BAND):
    """Jitter (s) of a run's timing error, and whether the run held its lock.

    A run that ends locked gives its spectrum integrated over band. A run that does not lock has
    no noise spectrum to speak of, so it gives the rms of its error over its last window of cycles,
    wrapped around the lock phase, and a lost lock reads far over the locked figure.
    """
    timing = np.asarray(timing, float)
    if timing.ndim != 1 or timing.size < window:
        raise ModelError(f"{timing.size} cycles of timing error are too few for a window of {window}")
    if not np.all(np.isfinite(timing)):
        raise ModelError("a timing error is not a number")
    error = wrapped(timing)
    if held(error):
        return integrated(frequency, spectrum, band), True
    return float(np.sqrt(np.mean(error[-window:] ** 2))), False


def integrated(frequency, spectrum, band=JITTER_BAND):
    """rms of a one-sided spectrum over band, the edge bins taken in part."""
    frequency, spectrum = np.asarray(frequency, float), np.asarray(spectrum, float)
    width = frequency[1] - frequency[0]
    low = np.clip(frequency - width / 2, band[0], band[1])
    high = np.clip(frequency + width / 2, band[0], band[1])
    return float(np.sqrt(np.sum(spectrum * (high - low))))


def fitted_gain(parameters, frequencies, level):
    """Factor on the z-domain loop gain that best fits a measured closed-loop magnitude (dB)."""
    band, code, _ = lock_state(parameters)
    kv = float(parameters.kv(band, code))
    alpha, rho = parameters.gains()

    def misfit(gain):
        model = 20 * np.log10(np.abs(zloop.closed_loop(frequencies, kv, alpha, rho, FREF, tdc_gain=gain)))
        return np.sum((model - level) ** 2)

    grid = np.linspace(0.5, 2.0, 151)
    return float(grid[np.argmin([misfit(gain) for gain in grid])])


def source_spectra(parameters, frequency, gain=1.0):
    """Timing-error spectrum (s^2/Hz) of each noise source through the linear loop.

    Sources at the oscillator see 1 - H and sources at the TDC see H. Subtractive dither leaves
    the TDC's quantisation white with step^2/12, the dither's residue is the rounding of d g_d
    to sixteenths of a code and the LMS step of g_d, and the sigma-delta leaves K_v T_ref e on
    the oscillator's phase with e uniform over one code.
    """
    band, code, _ = lock_state(parameters)
    kv = float(parameters.kv(band, code))
    alpha, rho = parameters.gains()
    frequency = np.asarray(frequency, float)
    offset = np.maximum(frequency, frequency[frequency > 0][0])
    closed = zloop.closed_loop(offset, kv, alpha, rho, FREF, tdc_gain=gain)
    to_tdc, to_oscillator = np.abs(closed) ** 2, np.abs(1 - closed) ** 2
    white = 2 / FREF
    noise = parameters.noise
    dither_variance = np.sum(dither_weights() * (np.arange(15) - 7) ** 2)
    least = parameters.step / 2 ** zloop.DITHER_FRACTION_BITS
    return {
        "oscillator thermal": to_oscillator * 2 * noise.white_fm / (2 * np.pi * offset) ** 2,
        "oscillator flicker": to_oscillator * noise.flicker_fm / ((2 * np.pi * offset) ** 2 * offset * FOSC ** 2),
        "fine-step quantisation": to_oscillator * (kv * TREF / FOSC) ** 2 / 12 * white,
        "tdc quantisation": to_tdc * parameters.step ** 2 / 12 * white,
        "tdc thermal": to_tdc * noise.tdc ** 2 * white,
        "dither residue": to_tdc * ((parameters.step / 16) ** 2 / 12 + dither_variance * least ** 2 / 3) * white,
        "reference": to_tdc * noise.reference ** 2 * white,
    }


def jitter_by_source(parameters, gain=1.0, seed=SEED):
    """Spectra and integrated jitter of each source through the linear loop, and of the whole
    cycle-by-cycle loop with its quantisers alone and with every source on."""
    frequency, total, timing = output_spectrum(parameters, parameters.noise, seed=seed)
    _, quantisers, quiet = output_spectrum(parameters, Noise(), seed=seed + 1)
    spectra = source_spectra(parameters, frequency, gain)
    spectra["quantisers alone"] = quantisers
    spectra["total"] = total
    jitter = {name: integrated(frequency, spectrum) for name, spectrum in spectra.items()}
    locked = {}
    for name, record in (("total", timing), ("quantisers alone", quiet)):
        jitter[name], locked[name] = run_jitter(record, frequency, spectra[name])
    return frequency, spectra, jitter, locked


# relock

RELOCK_PHASES = 32
RELOCK_STEP = 100e-12
RELOCK_CYCLES = 400


def relock(parameters, restart_phase, step=RELOCK_STEP, seed=SEED):
    """Time (s) from standby exit to a phase error under LOCK_LIMIT for good, or the run's length
    when it does not get there.

    The oscillator restarts at restart_phase (cycles) from its lock phase and the reference has
    moved by step; the codes and integrator are those held at lock, and its frequency is already
    settled, so the restart's slower drift is left out. The logic waits its wake wait at its reset
    value, set over the osc bench's restart fit, takes the retained codes as a preset and waits its
    settling edges before its first sample.
    """
    band, code, lock = lock_state(parameters)
    loop, _ = locked_loop(parameters, parameters.noise, seed=seed)
    coarse, fine, integral = loop.coarse, loop.fine, loop.logic.integral
    wake = control.WAKE_RESET
    start_error = restart_phase * TOSC + step
    result = trajectory(parameters, start_error, RELOCK_CYCLES, fine=fine, integral=integral, coarse=coarse,
                        noise=parameters.noise, seed=seed)
    first = wake + 2 + control.SETTLE - 1
    try:
        return first * TREF + settle_time(wrapped(result["error"]))
    except NoLock:
        return relock_length(parameters)


def relock_length(parameters):
    """Length (s) of a relock run from standby exit, which a relock that does not settle reads."""
    wake = int(np.ceil(parameters.restart / TREF))
    return (wake + 2 + control.SETTLE - 1 + RELOCK_CYCLES) * TREF


def worst_relock(parameters, phases=RELOCK_PHASES):
    """Worst relock time over restart phases across a cycle, and the phase that gave it."""
    restart = np.arange(phases) / phases - 0.5
    times = [relock(parameters, phase, seed=SEED + index) for index, phase in enumerate(restart)]
    worst = int(np.argmax(times))
    return times[worst], restart[worst]


# bench

COLD_CYCLES = 6000


def cold_lock(parameters, cycles=COLD_CYCLES):
    """Time (s) from reset release to a phase error under LOCK_LIMIT for good, with the logic's
    bit-exact copy going through its bias wait, band search, normalisation and acquisition around
    the noiseless phase-domain oscillator and TDC; the band it chose, whether it settled, and the
    cold lock check's failures. A run that does not settle reads its own length."""
    case = logic_cases.Case("cold_lock", parameters, logic_cases.port_settings(parameters), cycles,
                            logic_cases.cold_lock_check)
    failures, record = logic_cases.run_on_model(case)
    if not record.rows:
        raise ModelError("the cold lock run recorded no edge")
    settled = record.settled(0, limit_ps=LOCK_LIMIT * 1e12)
    band = int(record.rows[-1]["coarse"])
    if settled is None:
        return cycles * TREF, band, False, failures
    return settled * TREF, band, True, failures


def corner_parameters(corner, quality):
    """Parameters of the loop from this corner's block runs, with the runs' own figures."""
    from bamquad import model_blocks as blocks, osc

    figures = {}
    # the band and isf runs need the tank alone, so they start beside the tdc calibration
    with ThreadPoolExecutor(WORKERS) as pool:
        tdc_job = pool.submit(blocks.tdc_parameters, corner)
        edges_job = pool.submit(blocks.probe, corner, blocks.kv_codes(0) + blocks.kv_codes(31), "model_edges")
        edges, table, figures["edges_cpu_s"] = edges_job.result()
        tank, _ = blocks.tank_fit(edges)
        band = band_of(tank)
        code = int(np.clip(round(float(lock_code_of(tank, band))), 0, FINE_TOP))
        neighbours = [(neighbour, 32) for neighbour in (band - 1, band + 1) if 0 <= neighbour <= 31]
        band_job = pool.submit(blocks.probe, corner, blocks.kv_codes(band) + neighbours, "model_band",
                               blocks.BAND_START, osc.KICK)
        isf_job = pool.submit(blocks.isf_run, corner, band, code, float(frequency_of(tank, band, code)))
        step, offset, delta, figures["tdc_cpu_s"] = tdc_job.result()
        local, _, figures["band_cpu_s"] = band_job.result()
        times, record, figures["isf_cpu_s"] = isf_job.result()

    # tank: coarse step from every reading, fine step and position from the locked band's own
    found = {**edges, **local}
    (_, b, _), misfit = blocks.tank_fit(found)
    low, high = blocks.KV_CODES
    c = (local[(band, high)] ** -2 - local[(band, low)] ** -2) / (high - low)
    a = local[(band, low)] ** -2 - b * band - c * low
    kv = blocks.kv_at(local, band)
    restart, growth, amplitude = blocks.restart_time(table[:, 0], table[:, 1], blocks.START_AT, edges[(0, 16)],
                                                     corner["temp"], blocks.SETTLED_FROM,
                                                     blocks.PROBE_START + blocks.PROBE_WINDOW)

    # oscillator noise
    charge = blocks.pulse_charge(blocks.ISF_CURRENT)
    phase, response, _ = blocks.sensitivity(times, record, charge)
    figures["isf_roughness"] = blocks.roughness(phase, response)
    if figures["isf_roughness"] > blocks.ROUGHNESS_LIMIT:
        raise ModelError(f"h(x) misses its first harmonics by {figures['isf_roughness']:.0%} of its rms")
    points = blocks.bias_points(record, times[0] - 0.2e-9)
    white, flicker, cpu = blocks.device_noise(corner, points)
    figures["noise_cpu_s"] = cpu
    white_fm, flicker_fm = blocks.oscillator_noise(phase, response, white, flicker,
                                                   blocks.coil_noise(quality, corner["temp"]))
    noise = Noise(white_fm=white_fm, flicker_fm=flicker_fm, tdc=blocks.TDC_THERMAL_STAND_IN,
                  reference=blocks.REFERENCE_STAND_IN)
    parameters = Parameters(name=corner["name"], tank=(a, b, c), step=step, offset=offset, delta=delta,
                            restart=restart, kv_logic=kv, noise=noise)
    figures.update({
        "band": band,
        "lock_code": float(parameters.lock_code(band)),
        "kv_mhz": kv / 1e6,
        "kv_band0_mhz": blocks.kv_at(edges, 0) / 1e6,
        "kv_band31_mhz": blocks.kv_at(edges, 31) / 1e6,
        "f_high_ghz": float(parameters.frequency(0, 0)) / 1e9,
        "f_low_ghz": float(parameters.frequency(31, FINE_TOP)) / 1e9,
        "tank_misfit_mhz": misfit / 1e6,
        "tdc_step_ps": step * 1e12,
        "tdc_nq": parameters.nq,
        "tdc_offset_codes": offset,
        "dither_delta_steps": delta / step,
        "restart_ns": restart * 1e9,
        "growth_per_ns": growth * 1e-9,
        "amplitude_v": amplitude,
        "isf_rms": float(np.sqrt(np.mean(response ** 2))),
        "isf_mean": float(np.mean(response)),
        "pn_1mhz_dbc": float(blocks.phase_noise_dbc(1e6, white_fm, flicker_fm)),
        "flicker_corner_mhz": flicker_fm / (2 * FOSC ** 2 * white_fm) / 1e6 if white_fm > 0 else 0.0,
    })
    return parameters, figures


def main():
    from bamquad import spice

    corner = spice.corner()
    quality = float(os.environ.get("SIGNOFF_COIL_Q", "nan"))
    if not np.isfinite(quality):
        raise ModelError("SIGNOFF_COIL_Q is not set")
    parameters, figures = corner_parameters(corner, quality)
    notes = []
    gain = 1.0

    # bandwidth and peaking
    try:
        frequencies, level = response(parameters, noise=parameters.noise)
        for f, value in zip(frequencies, level):
            print(f"modulation {MODULATION * 1e12:.0f} ps at {f / 1e6:6.3f} MHz: {value:6.2f} dB", file=sys.stderr)
        gain = fitted_gain(parameters, frequencies, level)
        figures.update({"modulation_ps": MODULATION * 1e12, "loop_gain_fit": gain})
        bandwidth, peaking = bandwidth_peaking(frequencies, level)
        figures.update({"bandwidth_mhz": bandwidth / 1e6, "peaking_db": peaking})
    except (ModelError, zloop.LoopError) as error:
        notes.append(f"bandwidth: {error}")

    # relock
    try:
        relock_time, relock_phase = worst_relock(parameters)
        settled = relock_time < relock_length(parameters)
        figures.update({"relock_us": relock_time * 1e6, "relock_worst_phase_cycles": float(relock_phase),
                        "relock_settled": int(settled)})
        if not settled:
            notes.append(f"relock: no lock within the run from restart phase {relock_phase:.3f}, "
                         "so relock_us is the run's length")
    except (ModelError, zloop.LoopError) as error:
        notes.append(f"relock: {error}")

    # cold lock
    try:
        cold_time, cold_band, settled, failures = cold_lock(parameters)
        figures.update({"cold_lock_us": cold_time * 1e6, "cold_lock_band": cold_band,
                        "cold_lock_settled": int(settled)})
        if not settled:
            notes.append(f"cold lock: no lock within the run, so cold_lock_us is its length ({'; '.join(failures)})")
    except (ModelError, zloop.LoopError) as error:
        notes.append(f"cold lock: {error}")

    # jitter
    try:
        frequency, spectra, jitter, locked = jitter_by_source(parameters, gain)
        write_spectra(corner["folder"] / "phase_noise.npz", frequency, spectra, parameters)
        figures.update({
            "jitter_ps": jitter["total"] * 1e12,
            "jitter_locked": int(locked["total"]),
            **{f"jitter_{name.replace(' ', '_').replace('-', '_')}_ps": value * 1e12
               for name, value in jitter.items() if name != "total"},
            "jitter_linear_rss_ps": float(np.sqrt(sum(value ** 2 for name, value in jitter.items()
                                                      if name not in ("total", "quantisers alone")))) * 1e12,
        })
        if not locked["total"]:
            notes.append(f"jitter: the run did not hold its lock, so jitter_ps is the rms of its timing error "
                         f"over its last {SEGMENT} cycles (an estimate, as the locked figure is)")
    except (ModelError, zloop.LoopError) as error:
        notes.append(f"jitter: {error}")

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["model_cpu_s"] = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    for note in notes:
        print(f"model bench: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def write_spectra(path, frequency, spectra, parameters):
    """Spectra by source in dBc/Hz, for the phase-noise plot."""
    carrier = 2 * np.pi * FOSC
    np.savez(path, frequency=frequency, corner=parameters.name,
             **{name: 10 * np.log10(np.maximum(spectrum * carrier ** 2 / 2, 1e-30)) for name, spectrum in spectra.items()})


if __name__ == "__main__":
    from bamquad import spice

    try:
        sys.exit(main())
    except (ModelError, spice.SimulationError, ValueError, KeyError, RuntimeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
