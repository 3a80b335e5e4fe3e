"""Sampled phase-domain loop: bandwidth, peaking, step response and the choice of the filter gains.

Phases are in oscillator cycles on both sides (s·Φ_v = K_v·F), the sum in F = α·e + ρ·Σe includes
the present sample, and F is applied LATENCY reference cycles after its TDC edge.
"""
import numpy as np
from scipy.optimize import brentq, fsolve, minimize_scalar

GAIN_FRACTION_BITS = 14
CAL_FRACTION_BITS = 4
DITHER_FRACTION_BITS = 7

# the fine code leaves two edges after its TDC edge; filter gains at K_v = 0.38 MHz give
# 1.91 MHz and 1.30 dB with that latency
LATENCY = 2
ALPHA = 20.5
RHO = 0.35


class LoopError(ValueError):
    pass


def _check(kv, alpha, rho, fref):
    if not (kv > 0 and alpha > 0 and rho >= 0 and fref > 0):
        raise LoopError(f"loop needs kv, alpha, fref > 0 and rho >= 0 (got {kv}, {alpha}, {rho}, {fref})")


def open_loop(f, kv, alpha, rho, fref, latency=LATENCY, tdc_gain=1.0):
    """Open-loop gain at frequencies f (Hz), from e back to the sampled phase."""
    _check(kv, alpha, rho, fref)
    z = np.exp(2j * np.pi * np.asarray(f, float) / fref)
    filter_gain = alpha + rho / (1 - 1 / z)
    oscillator = (kv / fref) / (z - 1)
    return tdc_gain * filter_gain * oscillator * z ** -latency


def closed_loop(f, kv, alpha, rho, fref, latency=LATENCY, tdc_gain=1.0):
    """Reference-to-output phase transfer at frequencies f (Hz)."""
    gain = open_loop(f, kv, alpha, rho, fref, latency, tdc_gain)
    return gain / (1 + gain)


def is_stable(kv, alpha, rho, fref, latency=LATENCY, tdc_gain=1.0):
    """True when every closed-loop pole lies inside the unit circle."""
    return bool(np.all(np.abs(poles(kv, alpha, rho, fref, latency, tdc_gain)) < 1))


def response(kv, alpha, rho, fref, latency=LATENCY, tdc_gain=1.0):
    """Closed-loop -3 dB bandwidth (Hz) and peaking (dB) of the sampled loop."""
    if not is_stable(kv, alpha, rho, fref, latency, tdc_gain):
        raise LoopError("closed loop is unstable")
    nyquist = fref / 2

    def magnitude_db(f):
        return 20 * np.log10(np.abs(closed_loop(f, kv, alpha, rho, fref, latency, tdc_gain)))

    grid = np.geomspace(nyquist * 1e-5, nyquist, 4000)
    level = magnitude_db(grid)
    top = int(np.argmax(level))
    lo, hi = grid[max(top - 1, 0)], grid[min(top + 1, grid.size - 1)]
    peak = minimize_scalar(lambda f: -magnitude_db(f), bounds=(lo, hi), method="bounded")
    peaking = max(-peak.fun, level[top], 0.0)

    below = np.nonzero((level[:-1] >= -3) & (level[1:] < -3))[0]
    if below.size == 0:
        raise LoopError("closed loop does not fall to -3 dB below the Nyquist frequency")
    index = below[0]
    bandwidth = brentq(lambda f: magnitude_db(f) + 3, grid[index], grid[index + 1], xtol=1.0)
    return bandwidth, peaking


def poles(kv, alpha, rho, fref, latency=LATENCY, tdc_gain=1.0):
    """Closed-loop poles in the z-plane, roots of (z - 1)^2 z^latency + g ((alpha + rho) z - alpha)."""
    _check(kv, alpha, rho, fref)
    g = tdc_gain * kv / fref
    loop = np.polymul([1.0, -2.0, 1.0], np.r_[1.0, np.zeros(latency)])
    return np.roots(np.polyadd(loop, [g * (alpha + rho), -g * alpha]))


def slowest_time_constant(kv, alpha, rho, fref, latency=LATENCY, tdc_gain=1.0):
    """Time constant, in reference cycles, of the closed-loop pole nearest the unit circle."""
    radius = np.max(np.abs(poles(kv, alpha, rho, fref, latency, tdc_gain)))
    if radius >= 1:
        raise LoopError("closed loop is unstable")
    return -1 / np.log(radius)


def step_response(kv, alpha, rho, fref, cycles, latency=LATENCY, tdc_gain=1.0, integral=0.0):
    """Phase error at each reference edge after a unit phase step at edge 0, in shares of the step.

    integral is the integrator's start, in fine codes a cycle of step, off its lock value.
    """
    _check(kv, alpha, rho, fref)
    if cycles < 1 or latency < 0:
        raise LoopError("need at least one cycle and a latency of zero or more")
    g = tdc_gain * kv / fref
    error = np.zeros(cycles)
    error[0] = 1.0
    codes = np.zeros(cycles + latency)
    for k in range(cycles - 1):
        integral += rho * error[k]
        codes[k + latency] = alpha * error[k] + integral
        # a higher code lowers the frequency and so the phase at the next edge
        error[k + 1] = error[k] - g * codes[k]
    return error


def settle_cycles(kv, alpha, rho, fref, step, limit, cycles=2000, latency=LATENCY, tdc_gain=1.0):
    """First reference edge from which the error after a phase step stays under limit (same units).

    The step is taken at edge 0; a step that has not settled within cycles fails.
    """
    if not (step > 0 and limit > 0):
        raise LoopError("step and limit must be positive")
    error = np.abs(step * step_response(kv, alpha, rho, fref, cycles, latency, tdc_gain))
    outside = np.nonzero(error >= limit)[0]
    if outside.size == 0:
        return 0
    if outside[-1] >= cycles - 1 - cycles // 4:
        raise LoopError(f"a step of {step} has not settled under {limit} within {cycles} cycles")
    return int(outside[-1] + 1)


def continuous_bandwidth(kv, alpha, rho, fref):
    """-3 dB bandwidth (Hz) of the same gains with the sampling and latency left out."""
    _check(kv, alpha, rho, fref)
    natural = np.sqrt(kv * rho * fref)
    damping = kv * alpha / (2 * natural)
    spread = 1 + 2 * damping ** 2
    return natural * np.sqrt(spread + np.sqrt(spread ** 2 + 1)) / (2 * np.pi)


def gain_margin(kv, alpha, rho, fref, latency=LATENCY):
    """Factor on the loop gain that makes the loop unstable, and the frequency (Hz) it then rings at."""
    _check(kv, alpha, rho, fref)

    def imaginary(f):
        return open_loop(f, kv, alpha, rho, fref, latency).imag

    grid = np.linspace(fref * 1e-4, fref / 2 * (1 - 1e-9), 20000)
    gain = open_loop(grid, kv, alpha, rho, fref, latency)
    cross = np.nonzero((np.sign(gain.imag[:-1]) != np.sign(gain.imag[1:])) & (gain.real[:-1] < 0))[0]
    if cross.size == 0:
        raise LoopError("open-loop phase never reaches -180 degrees")
    index = cross[0]
    frequency = brentq(imaginary, grid[index], grid[index + 1], xtol=1.0)
    return 1 / np.abs(open_loop(frequency, kv, alpha, rho, fref, latency)), frequency


def gain_window(kv, alpha, rho, fref, band=(1.5e6, 2.5e6), peaking_max=2.0, latency=LATENCY):
    """Range of loop-gain factors over which bandwidth stays in band and peaking under peaking_max."""
    def inside(scale):
        try:
            bandwidth, peaking = response(kv * scale, alpha, rho, fref, latency)
        except LoopError:
            return False
        return band[0] <= bandwidth <= band[1] and peaking < peaking_max

    if not inside(1.0):
        raise LoopError("the nominal loop is outside the window")

    def edge(low, high, inside_at_low):
        for _ in range(50):
            middle = 0.5 * (low + high)
            if inside(middle) == inside_at_low:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    return edge(1.0, 1e-3, True), edge(1.0, 100.0, True)


def choose_gains(kv, fref, bandwidth, peaking, latency=LATENCY, start=(ALPHA, RHO)):
    """alpha and rho that give the bandwidth (Hz) and peaking (dB) asked for."""
    if not (bandwidth > 0 and peaking > 0):
        raise LoopError("bandwidth and peaking must be positive")

    def miss(logs):
        alpha, rho = np.exp(logs)
        try:
            reached, peaked = response(kv, alpha, rho, fref, latency)
        except LoopError:
            return [1e3, 1e3]
        return [np.log(reached / bandwidth), peaked - peaking]

    logs, info, status, message = fsolve(miss, np.log(start), full_output=True)
    if status != 1 or np.max(np.abs(info["fvec"])) > 1e-6:
        raise LoopError(f"no gains found for {bandwidth / 1e6:.3f} MHz and {peaking:.2f} dB: {message}")
    return tuple(np.exp(logs))


def fixed_gains(alpha, rho, nq):
    """Gains in the logic's format: fine codes a vernier code with 14 fraction bits.

    The logic measures e in vernier codes, of which a cycle holds 4·nq, so each gain is
    divided by 4·nq on its way in.
    """
    if not nq > 0:
        raise LoopError("nq must be positive")
    codes = [int(round(gain / (4 * nq) * 2 ** GAIN_FRACTION_BITS)) for gain in (alpha, rho)]
    if not all(0 <= code < 2 ** 16 for code in codes):
        raise LoopError(f"gains {alpha}, {rho} at nq {nq} do not fit sixteen bits")
    return tuple(codes)


def bang_bang_gain(step, sigma):
    """Small-signal gain of a TDC that returns only ±step/2 for a phase with Gaussian spread sigma."""
    if not (step > 0 and sigma > 0):
        raise LoopError("step and sigma must be positive")
    return step / (np.sqrt(2 * np.pi) * sigma)


def relay_amplitude(step, margin):
    """Amplitude of the limit cycle that a ±step/2 relay sustains in a loop with gain margin margin."""
    if not (step > 0 and margin > 0):
        raise LoopError("step and margin must be positive")
    return 2 * step / (np.pi * margin)
