import re

import numpy as np

from bamquad import osc, spice, tdc, waves

BOLTZMANN = 1.380649e-23
TOSC = 1 / 3.2e9
COIL_SIDE = 1e-9
COIL_SERIES = 20.106
TANK_INDUCTANCE = 2e-9
TDC_CODES = 24

# oscillator probes: codes stepped in one run, each read over PROBE_WINDOW after settling; a
# coarse step upsets the amplitude for longer than a fine one. Each K_v pair is read low, high,
# low, so that the drift left from the last coarse step cancels.
PROBE_START = 24e-9
SETTLED_FROM = 18e-9
BAND_START = 8e-9
COARSE_SETTLE = 8e-9
FINE_SETTLE = 2.5e-9
PROBE_WINDOW = 2.5e-9
KV_CODES = (16, 48)
EDGE_BANDS = (0, 31)
FREQUENCY_STEPS = 57

# the probes start from a small kick, so that the run shows the tank's growth from a small
# amplitude; the impulse-sensitivity run starts from the osc bench's large one
START_KICK = 0.1e-3
START_AT = 0.3e-9
SETTLED_SPREAD = 0.03

# impulse sensitivity: charge kicks into ip once the amplitude and frequency have settled from the
# large start kick, each 6 cycles and a share of a cycle after the last, read at 200 steps a
# cycle. At ss the amplitude takes about 2 ns to recover from a kick, so the kicks are further
# apart than at tt would need and the first three crossings after each are left out. The kicks alternate in sign, since
# equal kicks at a steady rate would shift the phase like a change of frequency and hide the
# cycle average of h(x) in the fitted period.
ISF_KICKS = 20
ISF_CURRENT = 0.4e-3
ISF_RISE = 10e-12
ISF_FLAT = 20e-12
ISF_FIRST = 6e-9
ISF_SPACING = 6 + 1 / ISF_KICKS
ISF_SKIP = 3
JITTER_STEPS = 200
BIAS_POINTS = 16
ROUGHNESS_LIMIT = 0.3

# core device M1 of the I core: drain, gate, source, body
CORE_NODES = ("ip", "x1.xci.g1", "tail_i", "x1.xci.w1")
NOISE_FREQUENCIES = (1e3, 10e9)

# timing noise not yet simulated: a TDC sample (converters, samplers and vernier) and a
# reference edge (source and refbuf), both white
TDC_THERMAL_STAND_IN = 0.3e-12
REFERENCE_STAND_IN = 0.3e-12


class BlockError(RuntimeError):
    pass


# oscillator decks

def oscillator_lines(corner, levels, stop, save, steps, kicks):
    """The osc bench's oscillator with its own codes, the given kick lines in place of its start
    kicks, and a time step of one cycle over steps."""
    lines = [line for line in osc.deck(corner, levels, True, stop, save) if not line.startswith(("iki ", "ikq "))]
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    step = TOSC / steps
    lines[tran] = f"tran {step:.4g} {stop:.6g} 0 {step:.4g}"
    control = lines.index(".control")
    return lines[:control] + kicks + lines[control:] + ["rusage time"]


def pulse(name, plus, minus, at, current):
    """A trapezoid current pulse from plus to minus through the source, centred on at."""
    begin = at - ISF_FLAT / 2 - ISF_RISE
    points = [(0, 0), (begin, 0), (begin + ISF_RISE, current), (begin + ISF_RISE + ISF_FLAT, current),
              (begin + 2 * ISF_RISE + ISF_FLAT, 0)]
    return f"{name} {plus} {minus} pwl({' '.join(f'{t:.6e} {v:.4g}' for t, v in points)})"


def start_kicks(period, current=START_KICK):
    """Kicks into both tanks, the Q tank a quarter period after I, so that Q lags."""
    return [pulse("iki", "in", "ip", START_AT, current), pulse("ikq", "qn", "qp", START_AT + period / 4, current)]


def kick_sign(index):
    return 1 - 2 * (np.asarray(index) % 2)


def pulse_charge(current):
    return current * (ISF_FLAT + ISF_RISE)


# frequencies, the tank and the restart

def kv_codes(coarse):
    low, high = KV_CODES
    return [(coarse, low), (coarse, high), (coarse, low)]


def probe(corner, codes, name, start=PROBE_START, kick=START_KICK):
    """Differential I waveform and the frequency at each (coarse, fine) of codes, stepped in one
    run from a start kick of kick amperes; a code read more than once gives the mean of its
    readings."""
    levels, windows, now = [(0.0, *codes[0])], [], 0.0
    for index, code in enumerate(codes):
        if index == 0:
            settle = start
        else:
            settle = COARSE_SETTLE if code[0] != codes[index - 1][0] else FINE_SETTLE
            levels.append((now, *code))
        windows.append((now + settle, now + settle + PROBE_WINDOW))
        now += settle + PROBE_WINDOW
    lines = oscillator_lines(corner, levels, now, ["v(ip)", "v(in)"], FREQUENCY_STEPS, start_kicks(1 / 3.2e9, kick))
    log = spice.run("\n".join(lines + ["let vi = v(ip)-v(in)", f"wrdata {name}.txt vi", ".endc", ".end"]) + "\n",
                    corner["folder"], name)
    data = spice.read_wrdata(corner["folder"] / f"{name}.txt", ["vi"])
    table = osc.increasing(np.column_stack([data["time"], data["vi"]]))
    readings = {}
    for code, (begin, end) in zip(codes, windows):
        time, value = osc.window(table[:, 0], table[:, 1], begin, end)
        readings.setdefault(tuple(code), []).append(waves.frequency(time, value, 0.0, skip=0.0))
    return {code: float(np.mean(values)) for code, values in readings.items()}, table, spice.cpu_seconds(log)


def kv_at(found, coarse):
    """Fine step at coarse (Hz a code, positive when the code lowers the frequency)."""
    low, high = KV_CODES
    if (coarse, low) not in found or (coarse, high) not in found:
        raise BlockError(f"coarse {coarse} was not read at fine {low} and {high}")
    kv = (found[(coarse, low)] - found[(coarse, high)]) / (high - low)
    if kv <= 0:
        raise BlockError(f"the fine code does not lower the frequency at coarse {coarse}")
    return kv


def tank_fit(found):
    """Coefficients a, b, c of f^-2 = a + b coarse + c fine over the measured codes, and the worst
    misfit in Hz."""
    codes = np.array(list(found), float)
    frequency = np.array(list(found.values()), float)
    if codes.shape[0] < 3 or np.linalg.matrix_rank(np.column_stack([np.ones(len(codes)), codes])) < 3:
        raise BlockError("the tank fit needs three codes or more that span both banks")
    if np.any(frequency <= 0) or not np.all(np.isfinite(frequency)):
        raise BlockError("a probed frequency is not a positive number")
    design = np.column_stack([np.ones(len(codes)), codes])
    coefficients, *_ = np.linalg.lstsq(design, frequency ** -2.0, rcond=None)
    if coefficients[1] <= 0 or coefficients[2] <= 0:
        raise BlockError("a bank code does not lower the frequency")
    misfit = np.max(np.abs((design @ coefficients) ** -0.5 - frequency))
    return tuple(float(value) for value in coefficients), float(misfit)


def envelope(time, value):
    """Peak magnitude of each half cycle, at the time of that peak."""
    edges = waves.crossings(time, value, 0.0, "both")
    if edges.size < 4:
        raise BlockError("too few zero crossings to follow the amplitude")
    peaks, at = [], []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (time >= begin) & (time <= end)
        if np.count_nonzero(inside):
            index = np.argmax(np.abs(value[inside]))
            peaks.append(np.abs(value[inside])[index])
            at.append(time[inside][index])
    return np.array(at), np.array(peaks)


def restart_time(time, value, kick_at, frequency, temperature, settled_from, settled_to=None):
    """Time from the oscillator's enable to 90 % of its settled amplitude, started from the tank's
    thermal amplitude sqrt(kT/C), and the small-signal growth rate (1/s) and the settled amplitude.

    The run starts from a kick far above the thermal level. The growth is fitted as a logistic,
    ln(A / (A_final - A)) linear in time between 5 % and 60 % of A_final, which carries the start
    back to the thermal level.
    """
    at, peaks = envelope(time, value)
    settled = peaks[(at >= settled_from) & (at <= (settled_to or at[-1]))]
    if settled.size < 4:
        raise BlockError("no settled part of the start-up to read the amplitude from")
    final = np.median(settled)
    if np.ptp(settled) > SETTLED_SPREAD * final:
        raise BlockError(f"the amplitude still moves by {np.ptp(settled) / final:.1%} after {settled_from * 1e9:.0f} ns")
    growing = (peaks > 0.05 * final) & (peaks < 0.6 * final) & (at < settled_from)
    if np.count_nonzero(growing) < 4:
        raise BlockError("the start-up shows too few half cycles of growth")
    rate, intercept = np.polyfit(at[growing] - kick_at, np.log(peaks[growing] / (final - peaks[growing])), 1)
    if rate <= 0:
        raise BlockError("the amplitude does not grow after the start kick")
    reached = at[(peaks >= 0.9 * final) & (at > kick_at)]
    if reached.size == 0:
        raise BlockError("the amplitude never reaches 90 % of its final value")
    capacitance = 1 / ((2 * np.pi * frequency) ** 2 * TANK_INDUCTANCE)
    thermal = np.sqrt(BOLTZMANN * (temperature + 273.15) / capacitance)
    from_thermal = (np.log(thermal / (final - thermal)) - intercept) / rate
    return float(reached[0] - kick_at - from_thermal), float(rate), float(final)


# impulse sensitivity

def isf_run(corner, coarse, fine, frequency):
    """Kick times and the rising crossings of vi, and one cycle of M1's terminal voltages."""
    period = 1 / frequency
    times = ISF_FIRST + np.arange(ISF_KICKS) * ISF_SPACING * period
    stop = times[-1] + (ISF_SKIP + 3) * period
    kicks = start_kicks(period, osc.KICK) + [pulse(f"iisf{k}", "ip", "0", at, ISF_CURRENT * kick_sign(k))
                                   for k, at in enumerate(times)]
    save = ["v(ip)", "v(in)"] + [f"v({node})" for node in CORE_NODES[1:]]
    lines = oscillator_lines(corner, [(0.0, coarse, fine)], stop, save, JITTER_STEPS, kicks)
    names = ["vi", *CORE_NODES]
    lines += ["let vi = v(ip)-v(in)", f"wrdata isf.txt vi {' '.join(f'v({node})' for node in CORE_NODES)}", ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", corner["folder"], "model_isf")
    data = spice.read_wrdata(corner["folder"] / "isf.txt", names)
    keep = np.concatenate([[True], np.diff(data["time"]) > 0])
    return times, {name: data[name][keep] for name in ["time", *names]}, spice.cpu_seconds(log)


def phase_steps(crossings, kicks, skip=ISF_SKIP):
    """Time shift of the rising crossings caused by each kick, by least squares over
    t_n = t_0 + n T + n^2 d + sum of the shifts of the kicks before t_n, leaving out the skip
    crossings after each kick while the amplitude recovers; d takes up the slow drift of the
    frequency while the bias settles. Returns the shifts and the period."""
    crossings, kicks = np.asarray(crossings, float), np.asarray(kicks, float)
    if kicks.size == 0 or crossings.size < kicks.size + 4:
        raise BlockError("too few crossings for the kicks")
    count = np.arange(crossings.size)
    after = crossings[:, None] > kicks[None, :]
    recovering = np.zeros(crossings.size, bool)
    for at in kicks:
        following = np.nonzero(crossings > at)[0][:skip]
        recovering[following] = True
    keep = ~recovering & (crossings > kicks[0] - 3 * np.median(np.diff(crossings)))
    scaled = count / count[-1]
    design = np.column_stack([np.ones(crossings.size), count, scaled ** 2, after.astype(float)])[keep]
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise BlockError("the kicks are too close together to separate")
    solution, *_ = np.linalg.lstsq(design, crossings[keep], rcond=None)
    return solution[3:], solution[1]


def sensitivity(times, record, charge):
    """Phase per charge h(x) (rad/C, an advance positive) at each kick's phase x (cycles after
    the rising crossing of vi); the kicks alternate in sign, starting with charge."""
    time = record["time"]
    crossings = waves.crossings(time, record["vi"], 0.0, "rise")
    shifts, period = phase_steps(crossings, times)
    before = np.searchsorted(crossings, times) - 1
    if np.any(before < 0):
        raise BlockError("a kick comes before the first crossing")
    phase = (times - crossings[before]) / period
    order = np.argsort(phase)
    charges = charge * kick_sign(np.arange(times.size))
    return phase[order], (-2 * np.pi * shifts / period / charges)[order], period


def roughness(phase, response, harmonics=3):
    """rms misfit of h(x) to its first harmonics, as a share of its rms; a kick read while the
    oscillator still settles shows up as a rough h(x)."""
    phase, response = np.asarray(phase, float), np.asarray(response, float)
    columns = [np.ones_like(phase)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * n * phase), np.sin(2 * np.pi * n * phase)]
    basis = np.column_stack(columns)
    if phase.size <= basis.shape[1]:
        raise BlockError("too few kicks for the harmonics of h(x)")
    fit, *_ = np.linalg.lstsq(basis, response, rcond=None)
    return float(np.sqrt(np.mean((basis @ fit - response) ** 2) / np.mean(response ** 2)))


def bias_points(record, before, count=BIAS_POINTS):
    """M1's terminal voltages at count phases of the last full cycle before time before."""
    time = record["time"]
    crossings = waves.crossings(time, record["vi"], 0.0, "rise")
    crossings = crossings[crossings < before]
    if crossings.size < 2:
        raise BlockError("no full cycle before the first kick")
    begin, end = crossings[-2], crossings[-1]
    at = begin + (end - begin) * np.arange(count) / count
    return np.column_stack([np.interp(at, time, record[node]) for node in CORE_NODES])


# device noise at the cycle's bias points

def core_device(netlist):
    """M1's instance line of qvco_core in the corner's netlist, with its continuation lines."""
    text = open(netlist).read()
    found = re.search(r"(?ims)^\.subckt\s+qvco_core\b.*?^(XM1\s.*?)(?=^[^+])", text)
    if not found:
        raise BlockError("no XM1 in qvco_core in the netlist")
    line = " ".join(part.lstrip("+") for part in found.group(1).splitlines())
    words = line.split()
    return " ".join(["xm1", "d", "g", "s", "b"] + words[5:])


def noise_deck(corner, points):
    """One .noise of M1's drain current, sensed by a CCVS of 1 ohm, at each bias point."""
    drain, gate, source, body = points[0]
    lines = [f"* core device noise at the cycle's bias points, {corner['name']}",
             f".include {corner['header']}", f".include {corner['netlist']}",
             f"vd dsource 0 dc {drain:.5f}", "vmeas dsource d dc 0",
             f"vg g 0 dc {gate:.5f} ac 1", f"vs s 0 dc {source:.5f}", f"vb b 0 dc {body:.5f}",
             core_device(corner["netlist"]), "hsense out 0 vmeas 1",
             ".control"]
    low, high = NOISE_FREQUENCIES
    for index, (drain, gate, source, body) in enumerate(points):
        lines += [f"alter vd dc = {drain:.5f}", f"alter vg dc = {gate:.5f}", f"alter vs dc = {source:.5f}",
                  f"alter vb dc = {body:.5f}", f"noise v(out) vg dec 4 {low:g} {high:g}",
                  f"setplot noise{2 * index + 1}", f"wrdata noise{index}.txt onoise_spectrum"]
    return "\n".join(lines + ["rusage time", ".endc", ".end"]) + "\n"


def device_noise(corner, points):
    """White level (A^2/Hz) and flicker coefficient K (S = K/f, A^2) of M1's drain current at
    each bias point. A bias point where the kit's model gives no positive noise reads zero."""
    log = spice.run(noise_deck(corner, points), corner["folder"], "model_noise")
    white, flicker = [], []
    for index in range(len(points)):
        data = spice.read_wrdata(corner["folder"] / f"noise{index}.txt", ["onoise"])
        frequency, density = data["time"], data["onoise"] ** 2
        good = np.isfinite(density) & (density > 0)
        if np.count_nonzero(good) < 4:
            white.append(0.0)
            flicker.append(0.0)
            continue
        frequency, density = frequency[good], density[good]
        level = float(np.median(density[frequency >= 1e9]))
        excess = np.clip(density[frequency <= 1e6] - level, 0, None) * frequency[frequency <= 1e6]
        white.append(level)
        flicker.append(float(np.median(excess)) if excess.size else 0.0)
    return np.array(white), np.array(flicker), spice.cpu_seconds(log)


def coil_noise(quality, temperature):
    """Parallel current noise (A^2/Hz) that one side's series resistance puts on its tank node."""
    temperature += 273.15
    resistance = COIL_SERIES / quality
    return 4 * BOLTZMANN * temperature * resistance / (2 * np.pi * 3.2e9 * COIL_SIDE) ** 2


def oscillator_noise(phase, response, white, flicker, coil, nodes=4):
    """White-FM accumulation c (s) and flicker-FM coefficient (Hz^2) of the oscillator.

    Each of the nodes tank nodes carries one core device and one coil side, and all see the
    measured h(x) shifted by their own phase, which leaves the cycle averages unchanged. The
    device noise is cyclostationary: h(x) is taken at the bias points' phases.
    """
    points = np.arange(len(white)) / len(white)
    h = np.interp(points, phase, response, period=1.0)
    device_white = np.mean(h ** 2 * white)
    coil_white = np.mean(response ** 2) * coil
    frequency_white = nodes * (device_white + coil_white) / (4 * np.pi ** 2)
    frequency_flicker = nodes * np.mean(h * np.sqrt(flicker)) ** 2 / (4 * np.pi ** 2)
    return frequency_white / (2 * 3.2e9 ** 2), frequency_flicker


def phase_noise_dbc(offset, white_fm, flicker_fm, carrier=3.2e9):
    """Free-running L(offset) in dBc/Hz from the frequency noise S_f = 2 f0^2 c + K / f."""
    offset = np.asarray(offset, float)
    frequency_noise = 2 * carrier ** 2 * white_fm + flicker_fm / offset
    return 10 * np.log10(frequency_noise / (2 * offset ** 2))


# tdc

def tdc_parameters(corner):
    """Vernier step (s), code offset at the quadrant end, dither step delta (s) and the CPU time of
    the TDC's calibration runs at the corner."""
    result = tdc.calibrate(corner, pieces=tdc.CALIBRATION_PIECES)
    step = result["step_ps"] * 1e-12
    return step, -result["seam"], result["delta_codes"] * step, result["cpu_s"]
