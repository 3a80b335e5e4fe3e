import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bamquad import spice, waves

ROOT = Path(__file__).resolve().parent.parent
QVCO = ROOT / "spice" / "qvco.spice"

TAIL_CODE = 11
STEP = 5.5e-12
START = 24e-9
COARSE_SETTLE = 6e-9
CARRY_SETTLE = 12e-9
CARRY_BITS = 4
FINE_SETTLE = 3e-9
WINDOW = 1.8e-9
MODE_STOP = 100e-9
MODE_WINDOW = 10e-9
EDGE = 100e-12
KICK = 10e-3
# standby exit: the enable rises at WAKE and the I tank gets its thermal charge KICK_DELAY later,
# once the tail has pulled its node down. The frequency, read over windows of RESTART_WINDOW, comes
# back as the gate bias recovers from the tail node's fall, first with about 95 ns at tt and then
# with a slower part of about 480 ns. The run stops at RESTART_STOP and fits one exponential from
# FIT_FROM on, so its final value and its time to SETTLED_SHARE of a fine step miss the slower part
WAKE = 2e-9
KICK_DELAY = 1e-9
KICK_WIDTH = 60e-12
RESTART_STOP = 200e-9
RESTART_WINDOW = 5e-9
FIT_FROM = 40e-9
FIT_LIMIT = 10e-6
SETTLED_SHARE = 0.25
TANK_INDUCTANCE = 2e-9
BOLTZMANN = 1.380649e-23
COARSE_BITS = 5
FINE_BITS = 6
COARSE_TOP = 2 ** COARSE_BITS - 1
FINE_TOP = 2 ** FINE_BITS - 1
MID_COARSE = 16
KV_CODES = (16, 48)
TANK_POINTS = 281
TANK_LOW = 2.6e9
TANK_HIGH = 4.0e9

# core devices: name, drain, gate, source, body
DEVICES = [
    ("i1", "ip", "x1.xci.g1", "tail_i", "x1.xci.w1"),
    ("i2", "in", "x1.xci.g2", "tail_i", "x1.xci.w2"),
    ("q1", "qp", "x1.xcq.g1", "tail_q", "x1.xcq.w1"),
    ("q2", "qn", "x1.xcq.g2", "tail_q", "x1.xcq.w2"),
]
PAIRS = {"dg": (1, 2), "ds": (1, 3), "gs": (2, 3), "db": (1, 4)}
CORE_DEVICE = "m.x1.xci.xm1.msky130_fd_pr__nfet_g5v0d10v5"


# measurement

def increasing(table):
    """Rows of a wrdata table whose time moves on; ngspice repeats the time of a breakpoint."""
    table = np.asarray(table, float)
    if table.ndim != 2 or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise waves.WaveformError("waveform table is empty or holds a value that is not finite")
    keep = np.concatenate([[True], np.diff(table[:, 0]) > 0])
    return table[keep]


def window(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise waves.WaveformError(f"no samples between {start:.3g} s and {stop:.3g} s")
    return time[inside], value[inside]


def phasor(time, value, frequency):
    """Complex amplitude of value at frequency, from a least-squares fit with an offset."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 8 or not np.all(np.isfinite(value)):
        raise waves.WaveformError("phasor needs equal finite arrays of eight points or more")
    if not frequency > 0:
        raise waves.WaveformError("phasor needs a positive frequency")
    angle = 2 * np.pi * frequency * time
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    (real, imag, _), *_ = np.linalg.lstsq(basis, value, rcond=None)
    return complex(real, -imag)


def band_overlaps(top, bottom):
    """Overlap of each pair of adjacent bands, as a share of the narrower band; negative is a gap.

    top[c] and bottom[c] are the frequencies of coarse code c at fine 0 and at the last fine code.
    """
    top, bottom = np.asarray(top, float), np.asarray(bottom, float)
    if top.shape != bottom.shape or top.ndim != 1 or top.size < 2 or not np.all(np.isfinite(top + bottom)):
        raise ValueError("band edges must be two equal finite lists of two bands or more")
    span = top - bottom
    if np.any(span <= 0):
        raise ValueError(f"a band has no span: code {int(np.argmax(span <= 0))}")
    shared = np.minimum(top[:-1], top[1:]) - np.maximum(bottom[:-1], bottom[1:])
    return shared / np.minimum(span[:-1], span[1:])


def coarse_steps(top):
    """Frequency step from each coarse code to the next, at fine 0 (positive as the code rises)."""
    top = np.asarray(top, float)
    if top.ndim != 1 or top.size < 2 or not np.all(np.isfinite(top)):
        raise ValueError("band tops must be a finite list of two bands or more")
    return top[:-1] - top[1:]


def fine_span_steps(top, bottom, code):
    """Span of the fine bank at one coarse code, in coarse steps next to that code."""
    top, bottom = np.asarray(top, float), np.asarray(bottom, float)
    steps = coarse_steps(top)
    near = steps[max(code - 1, 0):min(code + 1, steps.size)]
    if np.any(near <= 0):
        raise ValueError(f"coarse code {code} does not lower the frequency")
    return (top[code] - bottom[code]) / np.mean(near)


def resonance_q(frequency, magnitude):
    """Centre frequency over the -3 dB bandwidth of an impedance peak, with interpolated edges."""
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    if frequency.shape != magnitude.shape or frequency.size < 5 or not np.all(np.isfinite(magnitude)):
        raise waves.WaveformError("resonance needs equal finite arrays of five points or more")
    peak = int(np.argmax(magnitude))
    level = magnitude[peak] / np.sqrt(2)
    below = np.nonzero(magnitude[:peak] < level)[0]
    above = np.nonzero(magnitude[peak:] < level)[0]
    if not below.size or not above.size:
        raise waves.WaveformError("the impedance peak does not fall 3 dB on both sides")
    low, high = below[-1], peak + above[0]
    edge_low = np.interp(level, magnitude[low:low + 2], frequency[low:low + 2])
    edge_high = np.interp(level, magnitude[high - 1:high + 1][::-1], frequency[high - 1:high + 1][::-1])
    return frequency[peak] / (edge_high - edge_low)


def tank_deck(corner):
    """Both tanks at mid code with the coupling network and the buffers, cores off, beside a bare coil.

    The bias runs and the tail mirrors' gates are held at ground, so the pair carries no current.
    """
    vdd = corner["vdd"]
    codes = [("c", bit, MID_COARSE >> bit & 1) for bit in range(COARSE_BITS)]
    codes += [("f", bit, (FINE_TOP + 1) // 2 >> bit & 1) for bit in range(FINE_BITS)]
    return "\n".join([
        f"* tank q, {corner['name']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {QVCO}",
        f"vosc vosc 0 {vdd}",
        *(f"v{kind}{bit} {kind}{bit} 0 {on * vdd}" for kind, bit, on in codes),
        "xbias vosc vbn vb vbody vosc 0 bias_beta",
        "xtail 0 0 0 0 0 0 tail_i tail_q vosc 0 tail_dac",
        "x1 ip in qp qn c4 c3 c2 c1 c0 f5 f4 f3 f2 f1 f0 tail_i tail_q vb vbody vosc 0 qvco",
        "xbli ip in lip lin vbn vosc vosc 0 cmlbuf",
        "xbii ip in iip iin vbn vosc vosc 0 cmlbuf",
        "xblq qp qn lqp lqn vbn vosc vosc 0 cmlbuf",
        "xbiq qp qn iqp iqn vbn vosc vosc 0 cmlbuf",
        *(f"c{node} {node} 0 20f" for node in ("lip", "lin", "iip", "iin", "lqp", "lqn", "iqp", "iqn")),
        "iac in ip dc 0 ac 1",
        "xbare cp cn vosc coil_pi",
        "ibare cn cp dc 0 ac 1",
        ".control",
        f"ac lin {TANK_POINTS} {TANK_LOW:.6g} {TANK_HIGH:.6g}",
        "let tank_z = mag(v(ip)-v(in))",
        "let coil_y = 1/(v(cp)-v(cn))",
        "let coil_q = abs(imag(coil_y))/real(coil_y)",
        "wrdata tank.txt tank_z coil_q",
        ".endc",
        ".end",
    ]) + "\n"


def tank_figures(frequency, impedance, coil_q):
    """Loaded Q of the tank and its share of the bare coil's Q at the tank's peak."""
    frequency, coil_q = np.asarray(frequency, float), np.asarray(coil_q, float)
    if coil_q.shape != frequency.shape or not np.all(np.isfinite(coil_q)) or np.any(coil_q <= 0):
        raise waves.WaveformError("the bare coil's Q must be a positive finite list as long as the sweep")
    loaded = resonance_q(frequency, impedance)
    peak = frequency[int(np.argmax(impedance))]
    return loaded, loaded / float(np.interp(peak, frequency, coil_q))


def run_tank(corner):
    spice.run(tank_deck(corner), corner["folder"], "osc_tank")
    data = spice.read_wrdata(corner["folder"] / "tank.txt", ["tank_z", "coil_q"])
    return tank_figures(data["time"], data["tank_z"], data["coil_q"])


# stimulus

def coarse_settle(previous, coarse):
    """Wait after a coarse step; a carry through four bits or more waits longer.

    At ss the bank switch nodes of a carry such as 15 to 16 were still pulling the frequency 12 MHz
    low after 6 ns, which read as a band gap that a static run at that code does not show.
    """
    return CARRY_SETTLE if bin(previous ^ coarse).count("1") >= CARRY_BITS else COARSE_SETTLE


def schedule():
    """The sweep's code steps: (coarse, fine, settle, start); each is measured over WINDOW after settling."""
    steps, now, previous = [], START, 0
    for coarse in range(COARSE_TOP + 1):
        for fine, settle in ((0, coarse_settle(previous, coarse)), (FINE_TOP, FINE_SETTLE)):
            steps.append((coarse, fine, settle, now))
            now += settle + WINDOW
        previous = coarse
    for fine, settle in zip(KV_CODES, (coarse_settle(previous, MID_COARSE), FINE_SETTLE)):
        steps.append((MID_COARSE, fine, settle, now))
        now += settle + WINDOW
    return steps, now


def code_sources(levels, vdd):
    """One pwl source a code bit, through 1 kohm into a kit buffer; levels is [(time, coarse, fine)]."""
    lines = []
    bits = [(f"c{k}", lambda code, k=k: code[0] >> k & 1) for k in range(COARSE_BITS)]
    bits += [(f"f{k}", lambda code, k=k: code[1] >> k & 1) for k in range(FINE_BITS)]
    for name, bit in bits:
        points, last = [(0.0, bit(levels[0][1:]) * vdd)], bit(levels[0][1:])
        for time, *code in levels[1:]:
            if bit(code) != last:
                points += [(time, last * vdd), (time + EDGE, bit(code) * vdd)]
                last = bit(code)
        pwl = " ".join(f"{t:.6g} {v:.4g}" for t, v in points)
        lines += [f"v{name} {name}_src 0 pwl({pwl})", f"r{name} {name}_src {name}_a 1k",
                  f"xd{name} {name}_a 0 0 vdig vdig {name} sky130_fd_sc_hd__buf_2"]
    return lines


def kicks(lagging, period):
    """Current kicks into both tanks; q a quarter period after i starts q lagging, three quarters after starts it leading."""
    first = 0.3e-9
    second = first + (0.25 if lagging else 0.75) * period
    lines = []
    for name, (plus, minus), at in (("i", ("ip", "in"), first), ("q", ("qp", "qn"), second)):
        lines.append(f"ik{name} {minus} {plus} pwl(0 0 {at:.4g} 0 {at + 20e-12:.4g} {KICK} {at + 60e-12:.4g} {KICK} {at + 80e-12:.4g} 0)")
    return lines


def enable_source(at, vdd):
    """The core and buffer enable, low at the operating point and raised at at through a kit buffer."""
    return [f"ven en_src 0 pwl(0 0 {at:.6g} 0 {at + EDGE:.6g} {vdd})", "ren en_src en_a 1k",
            "xden en_a 0 0 vdig vdig en sky130_fd_sc_hd__buf_2"]


def thermal_level(temperature, frequency=3.2e9):
    """The tank's rms thermal voltage sqrt(kT/C) (V), C from the coil and the frequency."""
    capacitance = 1 / ((2 * np.pi * frequency) ** 2 * TANK_INDUCTANCE)
    return float(np.sqrt(BOLTZMANN * (temperature + 273.15) / capacitance)), capacitance


def restart_kick(corner, at, plus="ip", minus="in"):
    """A kick that puts the thermal level on the I tank alone, which starts both modes alike."""
    level, capacitance = thermal_level(corner["temp"])
    current = level * capacitance / KICK_WIDTH
    return [f"ikr {minus} {plus} pwl(0 0 {at:.4g} 0 {at + 20e-12:.4g} {current:.4g} {at + 60e-12:.4g} {current:.4g} "
            f"{at + 80e-12:.4g} 0)"]


def deck(corner, levels, lagging, stop, save, wake=None):
    """The oscillator bench's deck up to its tran line; with wake set, the deck leaves standby then."""
    vdd = corner["vdd"]
    tail = " ".join("vosc" if TAIL_CODE >> k & 1 else "0" for k in (3, 2, 1, 0))
    period = 1 / (3.5e9 if levels[0][1] == 0 else 3.2e9)
    enable = "vbuf" if wake is None else "en"
    lines = [
        f"* oscillator bench, {corner['name']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {QVCO}",
        f"vosc vosc 0 {vdd}",
        f"vbuf vbuf 0 {vdd}",
        f"vdig vdig 0 {vdd}",
        "xbias vosc vbn vb vbody vosc 0 bias_beta",
        f"xtail {tail} vbn {'vosc' if wake is None else 'en'} tail_i tail_q vosc 0 tail_dac",
        "x1 ip in qp qn c4 c3 c2 c1 c0 f5 f4 f3 f2 f1 f0 tail_i tail_q vb vbody vosc 0 qvco",
        # lane and internal buffer on every tank pair
        f"xbli ip in lip lin vbn {enable} vbuf 0 cmlbuf",
        f"xbii ip in iip iin vbn {enable} vbuf 0 cmlbuf",
        f"xblq qp qn lqp lqn vbn {enable} vbuf 0 cmlbuf",
        f"xbiq qp qn iqp iqn vbn {enable} vbuf 0 cmlbuf",
        # buffer outputs: next-stage input and wire estimate
        *(f"c{node} {node} 0 20f" for node in ("lip", "lin", "iip", "iin", "lqp", "lqn", "iqp", "iqn")),
        *code_sources(levels, vdd),
        *(kicks(lagging, period) if wake is None else enable_source(wake, vdd) + restart_kick(corner, wake + KICK_DELAY)),
        ".options method=trap klu",
        ".control",
        *(f"save {vector}" for vector in save),
        f"tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}",
    ]
    return lines


def measures(name, begin, stop):
    lines = [f"meas tran {name}_iosc avg i(vosc) from={begin:.6g} to={stop:.6g}"]
    for device, *nodes in DEVICES:
        for pair, (one, two) in PAIRS.items():
            vector = f"{pair}_{device}"
            lines.append(f"let {vector} = v({nodes[one - 1]})-v({nodes[two - 1]})")
            lines.append(f"meas tran {name}_{vector}_max max {vector} from={begin:.6g} to={stop:.6g}")
            lines.append(f"meas tran {name}_{vector}_min min {vector} from={begin:.6g} to={stop:.6g}")
    return lines


def sweep_deck(corner, steps, stop):
    levels = [(0.0, 0, 0)] + [(start, coarse, fine) for coarse, fine, _, start in steps]
    lines = deck(corner, levels, True, stop, ["v(ip)", "v(in)", "v(qp)", "v(qn)", "i(vosc)"]
                 + [f"v({node})" for _, *nodes in DEVICES for node in nodes[1:] if "tail" not in node] + ["v(tail_i)", "v(tail_q)"])
    lines += measures("sweep", START, stop)
    lines += ["let vi = v(ip)-v(in)", "let vq = v(qp)-v(qn)", "wrdata sweep.txt vi vq", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mode_deck(corner):
    levels = [(0.0, MID_COARSE, (FINE_TOP + 1) // 2)]
    device = [f"@{CORE_DEVICE}[{key}]" for key in ("gm", "gmbs", "id")]
    lines = deck(corner, levels, False, MODE_STOP, ["v(ip)", "v(in)", "v(qp)", "v(qn)", "v(x1.xci.g1)", "v(x1.xci.w1)", "i(vosc)"] + device)
    lines += [
        "let vi = v(ip)-v(in)", "let vq = v(qp)-v(qn)",
        f"wrdata mode.txt vi vq v(in) v(qp) v(x1.xci.g1) v(x1.xci.w1) {' '.join(device)}",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def restart_deck(corner):
    """Standby exit at mid band: bias on, tail and buffers off at the operating point, so every
    coupling node sits at its common mode, then the enable and a thermal kick."""
    levels = [(0.0, MID_COARSE, (FINE_TOP + 1) // 2)]
    lines = deck(corner, levels, True, RESTART_STOP, ["v(ip)", "v(in)", "v(tail_i)"], wake=WAKE)
    lines += ["let vi = v(ip)-v(in)", "wrdata restart.txt vi v(tail_i)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def windowed_frequency(time, value, start, window=RESTART_WINDOW):
    """Mean frequency over each run of rising crossings that spans about window, from start on, at
    the middle of its span."""
    edges = waves.crossings(time, value, 0.0, "rise")
    edges = edges[edges > start]
    if edges.size < 8:
        raise waves.WaveformError("the oscillator does not run in the restart run")
    count = int(round(window * (edges.size - 1) / (edges[-1] - edges[0])))
    if count < 2 or edges.size <= 2 * count:
        raise waves.WaveformError("the restart run has too few cycles for its window")
    return (edges[count:] + edges[:-count]) / 2, count / (edges[count:] - edges[:-count])


def restart_time(time, value, wake, tolerance, fit_from=FIT_FROM, window=RESTART_WINDOW, limit=FIT_LIMIT):
    """Time from wake until the frequency stays within tolerance (Hz) of its final value, and that
    final value (Hz).

    The frequency from wake + fit_from on is fitted as f + a exp(-t / tau); the restart is the later
    of the last window read outside tolerance of f and the time at which the fit comes within it.
    A fit that misses its windows by over a fifth of the tolerance, or a restart past limit, fails.
    """
    from scipy.optimize import curve_fit

    time, value = np.asarray(time, float), np.asarray(value, float)
    if not tolerance > 0:
        raise waves.WaveformError("restart needs a positive tolerance")
    if time.shape != value.shape or time.size < 8 or not np.all(np.isfinite(value)) or not np.all(np.isfinite(time)):
        raise waves.WaveformError("restart needs equal finite arrays")
    at, frequency = windowed_frequency(time, value, wake, window)
    late = at >= wake + fit_from
    if np.count_nonzero(late) < 8 or at[late][-1] - at[late][0] < fit_from:
        raise waves.WaveformError("the restart run is too short for its fit")
    t, f = at[late] - at[late][0], frequency[late]
    span = t[-1]
    guess = (f[-1], f[0] - f[-1], span / 2)

    def shape(x, final, amount, tau):
        return final + amount * np.exp(-x / tau)

    try:
        (final, amount, tau), _ = curve_fit(shape, t, f, p0=guess, bounds=([0, -np.inf, span / 100], [np.inf, np.inf, 100 * span]))
    except (RuntimeError, ValueError) as error:
        raise waves.WaveformError(f"the restart's frequency does not fit one exponential: {error}") from None
    misfit = float(np.sqrt(np.mean((f - shape(t, final, amount, tau)) ** 2)))
    if misfit > tolerance / 5:
        raise waves.WaveformError(f"the restart's frequency misses its exponential by {misfit / 1e3:.1f} kHz rms")
    outside = np.nonzero(np.abs(frequency - final) > tolerance)[0]
    measured = at[outside[-1]] if outside.size else at[0]
    fitted = at[late][0] + tau * np.log(abs(amount) / tolerance) if abs(amount) > tolerance else at[late][0]
    reached = max(measured, fitted) - wake
    if reached > limit:
        raise waves.WaveformError(f"the restart would take {reached * 1e6:.1f} us")
    return float(reached), float(final)


# runs

def run_restart(corner):
    log = spice.run(restart_deck(corner), corner["folder"], "osc_restart")
    return log, _table(corner["folder"] / "restart.txt", 2)


def run_sweep(corner):
    steps, stop = schedule()
    log = spice.run(sweep_deck(corner, steps, stop), corner["folder"], "osc_sweep")
    return steps, log, _table(corner["folder"] / "sweep.txt", 2)


def _table(path, columns):
    data = spice.read_wrdata(path, [f"c{k}" for k in range(columns)])
    return increasing(np.column_stack([data["time"]] + [data[f"c{k}"] for k in range(columns)]))


def run_mode(corner):
    log = spice.run(mode_deck(corner), corner["folder"], "osc_mode")
    return log, _table(corner["folder"] / "mode.txt", 9)


def lag_degrees(time, i, q, start, stop):
    t, vi = window(time, i, start, stop)
    _, vq = window(time, q, start, stop)
    return 360 * waves.lag_cycles(t, vi, vq, 0.0, skip=0.0)


def sweep_figures(steps, log, table):
    time, vi, vq = table[:, 0], table[:, 1], table[:, 2]
    found, amplitudes, lags = {}, {}, []
    for coarse, fine, settle, start in steps:
        t, v = window(time, vi, start + settle, start + settle + WINDOW)
        found[(coarse, fine)] = waves.frequency(t, v, 0.0, skip=0.0)
        amplitudes[(coarse, fine)] = abs(phasor(t, v, found[(coarse, fine)]))
        lags.append(lag_degrees(time, vi, vq, start + settle, start + settle + WINDOW))
    top = np.array([found[(code, 0)] for code in range(COARSE_TOP + 1)])
    bottom = np.array([found[(code, FINE_TOP)] for code in range(COARSE_TOP + 1)])
    spans = [fine_span_steps(top, bottom, code) for code in (0, MID_COARSE, COARSE_TOP)]
    low, high = KV_CODES
    names = [f"{pair}_{device}_{end}" for device, *_ in DEVICES for pair in PAIRS for end in ("max", "min")]
    values = spice.measures(log, [f"sweep_{name}" for name in names] + ["sweep_iosc"])
    stress = {pair: max(max(abs(values[f"sweep_{pair}_{device}_max"]), abs(values[f"sweep_{pair}_{device}_min"]))
                         for device, *_ in DEVICES) for pair in PAIRS}
    steps_mid = coarse_steps(top)
    return {
        "f_low_ghz": found[(COARSE_TOP, FINE_TOP)] / 1e9,
        "f_high_ghz": found[(0, 0)] / 1e9,
        "amp_low_v": amplitudes[(COARSE_TOP, FINE_TOP)],
        "amp_high_v": amplitudes[(0, 0)],
        "overlap_min": float(np.min(band_overlaps(top, bottom))),
        "fine_span_steps": float(min(spans)),
        "kv_mhz": (found[(MID_COARSE, low)] - found[(MID_COARSE, high)]) / (high - low) / 1e6,
        "coarse_step_mhz": float(np.mean(steps_mid[MID_COARSE - 2:MID_COARSE + 2])) / 1e6,
        "coarse_step_min_mhz": float(np.min(steps_mid)) / 1e6,
        "coarse_step_max_mhz": float(np.max(steps_mid)) / 1e6,
        "stress_v": max(stress.values()),
        **{f"stress_{pair}_v": value for pair, value in stress.items()},
        "lag_start_lag_deg": lags[0],
        "lag_sweep_min_deg": min(lags),
        "lag_sweep_max_deg": max(lags),
    }, found


def mode_figures(table):
    time = table[:, 0]
    vi, vq, v_in, v_qp, gate, body, gm, gmbs, current = table[:, 1:].T
    start, stop = MODE_STOP - MODE_WINDOW, MODE_STOP
    t, v = window(time, vi, start, stop)
    frequency = waves.frequency(t, v, 0.0, skip=0.0)
    inside = (time >= start) & (time <= stop)
    amplitude = {name: phasor(time[inside], wave[inside], frequency)
                 for name, wave in (("in", v_in), ("qp", v_qp), ("gate", gate), ("body", body))}
    conducting = current[inside] > 0
    weight = current[inside][conducting]
    ratio = np.sum(gmbs[inside][conducting] * weight) / np.sum(gm[inside][conducting] * weight)
    return {
        "lag_start_lead_deg": lag_degrees(time, vi, vq, start, stop),
        "coupling_m": float(ratio * abs(amplitude["body"]) / abs(amplitude["gate"])),
        "gmb_gm": float(ratio),
        "body_share": abs(amplitude["body"]) / abs(amplitude["qp"]),
        "gate_share": abs(amplitude["gate"]) / abs(amplitude["in"]),
        "body_lag_deg": float(np.degrees(np.angle(amplitude["qp"] / amplitude["body"]))),
        "amp_mid_v": abs(phasor(t, v, frequency)),
    }


def main():
    corner = spice.corner()
    with ThreadPoolExecutor(max_workers=2) as pool:
        sweep = pool.submit(run_sweep, corner)
        mode = pool.submit(run_mode, corner)
        restart = pool.submit(run_restart, corner)
        steps, log, table = sweep.result()
        _, mode_table = mode.result()
        _, restart_table = restart.result()
    figures, found = sweep_figures(steps, log, table)
    restart_s, final = restart_time(restart_table[:, 0], restart_table[:, 1], WAKE,
                                    SETTLED_SHARE * figures["kv_mhz"] * 1e6)
    figures.update(restart_ns=restart_s * 1e9, restart_final_ghz=final / 1e9,
                   restart_kick_uv=thermal_level(corner["temp"])[0] * 1e6)
    figures["osc_mw"] = -spice.measures(log, ["sweep_iosc"])["sweep_iosc"] * corner["vdd"] * 1e3
    figures.update(mode_figures(mode_table))
    figures["tank_q"], figures["tank_q_share"] = run_tank(corner)
    figures["osc_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for (coarse, fine), value in sorted(found.items()):
        print(f"coarse {coarse:2d} fine {fine:2d}: {value / 1e9:.5f} GHz", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveformError, ValueError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
