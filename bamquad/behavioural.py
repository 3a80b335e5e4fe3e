"""Closed loop with behavioural oscillator, TDC and divider around the logic, through d_cosim."""
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bamquad import lockerror, spice, waves, zloop

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "cosim" / "cosim_top.so"
BEHAVIOURAL = ROOT / "spice" / "behavioural"
VERN_N = 24
VECTOR_BITS = 32
HOLD_CYCLES = 30
SETTLED_PS = 10.0
MEAN_LIMIT_PS = 3.0
HALVES_PS = 2.0


# windowed drive of the TDC path: the oscillator swings and the converters run from WINDOW_LEAD
# before each reference edge to WINDOW_LAG after it. From their window enable the converters need
# about 4 ns at ss before their edges lie within a picosecond of a continuous run's; with 2 ns their
# edges still moved by 2.5 ps at tt, and at ss the stop gate's pulse was too narrow to pass. At ss the
# stop gates close 1.1 ns after the edge, so the phases are not needed past WINDOW_LAG; the stop latch
# fires 0.4 ns later from the pulse that they formed.
WINDOW_LEAD = 4.0e-9
WINDOW_LAG = 1.5e-9
WINDOW_EDGE = 100e-12
# the step stays under the loop decks' 6.25 ps from HOLD_LEAD before the edge, two oscillator cycles
# ahead of the sampler, until STEP_LAG after it, when the ss vernier race has ended (2.9 ns);
# before HOLD_LEAD the converters settle with the step that the truncation error allows
HOLD_LEAD = 0.6e-9
STEP_LAG = 3.0e-9
# outside the window the step may grow to this
WINDOW_MAX_STEP = 250e-12
# sines of this frequency, 120 degrees apart on nodes of their own, hold ngspice's truncation-error
# step at 6.0 ps or less, 5.5 ps on average, while the hold is open. ngspice cuts the step to a tenth
# after every breakpoint, so a source with points every 6.25 ps took four times the points; a single
# sine let the step overshoot where its third derivative passed zero, and a third of the points were
# rejected.
STEP_HOLD_FREQUENCY = 31e9
STEP_HOLD_PHASES = 3


class MeasurementError(ValueError):
    pass


def window_drive(first_edge, period, vdd):
    """Deck lines of the window (node window, 0 to vdd) around every reference edge from first_edge
    on, less the edges that come sooner than WINDOW_LEAD after t=0, and of the step hold inside it."""
    if max(WINDOW_LEAD + WINDOW_LAG, HOLD_LEAD + STEP_LAG) >= period or HOLD_LEAD > WINDOW_LEAD:
        raise MeasurementError(f"the window does not close between reference edges {period * 1e9:g} ns apart")
    edge = first_edge
    while edge < WINDOW_LEAD:
        edge += period
    opening, hold = edge - WINDOW_LEAD, edge - HOLD_LEAD
    lines = [
        "* window around each reference edge",
        f"vwindow window 0 pulse(0 {vdd:g} {opening:.6g} {WINDOW_EDGE:g} {WINDOW_EDGE:g} "
        f"{WINDOW_LEAD + WINDOW_LAG - WINDOW_EDGE:.6g} {period:.9g})",
        "* time step hold: nodes of their own, no part of the circuit",
        f"vstepwindow stepwindow 0 pulse(0 1 {hold:.6g} {WINDOW_EDGE:g} {WINDOW_EDGE:g} "
        f"{HOLD_LEAD + STEP_LAG - WINDOW_EDGE:.6g} {period:.9g})",
    ]
    for index in range(STEP_HOLD_PHASES):
        node = f"stephold{index}"
        lines += [
            f"b{node} 0 {node} i = v(stepwindow) * 1m * sin(2 * pi * {STEP_HOLD_FREQUENCY:g} * time + "
            f"{2 * np.pi * index / STEP_HOLD_PHASES:.6f})",
            f"c{node} {node} 0 10f",
            f"r{node} {node} 0 100k",
        ]
    return lines


@dataclass
class Loop:
    fref: float = 100e6
    divide: int = 32
    vdd: float = 1.8
    kv: float = 0.38e6
    band_step: float = 16e6
    offset_hz: float = 0.5e6
    alpha: float = zloop.ALPHA
    rho: float = zloop.RHO
    tdc_step: float = 10e-12
    tdc_offset: float = -15e-12
    set_quadrant: int = 1
    dither_gain: float = 0.0
    start_cycles: float = 0.35
    coarse: int = 16
    fine: int = 33
    tail: int = 8
    cycles: int = 160
    first_edge: float = 1e-9
    preset_edges: int = 4
    edge_time: float = 30e-12
    steps_per_cycle: int = 50
    bridge_delay: float = 1e-12
    tdc_valid: float = 2e-9
    logic_delay: float = 100e-12
    driver_edge: float = 20e-12

    @property
    def fnom(self):
        return self.divide * self.fref

    @property
    def tosc(self):
        return 1 / self.fnom

    @property
    def nq(self):
        return self.tosc / (4 * self.tdc_step)


# fixed point

def fixed(value, bits, fraction=4, signed=False):
    """value as a two's complement field of bits with fraction bits; out of range fails."""
    code = int(round(value * 2 ** fraction))
    low, high = (-(2 ** (bits - 1)), 2 ** (bits - 1) - 1) if signed else (0, 2 ** bits - 1)
    if not low <= code <= high:
        raise MeasurementError(f"{value} does not fit {bits} bits with {fraction} fraction bits")
    return code & (2 ** bits - 1)


def set_point(nq16, seam16, quadrant, tdc_step, tdc_offset, tosc):
    """Vernier count whose boundary with the next count lies nearest mid-quadrant, and the
    oscillator phase (cycles) at which the TDC changes code there."""
    if quadrant not in range(4):
        raise MeasurementError(f"quadrant {quadrant} is not 0 to 3")
    top = (quadrant + 1) * nq16 - seam16
    middle = (quadrant + 0.5) * nq16
    # codes read top - 16 r; the boundary between r and r + 1 sits at top - 16 r - 8
    count = int(round((top - 8 - middle) / 16))
    if count < 0:
        raise MeasurementError("set point falls before the first vernier code")
    boundary = (quadrant + 1) / 4 - (tdc_offset + (count + 1) * tdc_step) / tosc
    return count, boundary


def presets(loop):
    """Values for the logic's preset and calibration inputs."""
    nq16 = int(round(loop.nq * 16))
    seam16 = int(round(loop.tdc_offset / loop.tdc_step * 16))
    count, boundary = set_point(nq16, seam16, loop.set_quadrant, loop.tdc_step, loop.tdc_offset, loop.tosc)
    gain_p, gain_i = zloop.fixed_gains(loop.alpha, loop.rho, nq16 / 16)
    return {
        "preset_coarse": fixed(loop.coarse, 5, 0),
        "preset_fine": fixed(loop.fine, 6, 0),
        "preset_integral": fixed(loop.fine, 10),
        "preset_tail": fixed(loop.tail, 4, 0),
        "preset_dither_gain": fixed(loop.dither_gain, 10, zloop.DITHER_FRACTION_BITS, signed=True),
        "cal_nq": fixed(nq16 / 16, 9),
        "set_quadrant": fixed(loop.set_quadrant, 2, 0),
        "set_count": fixed(count, 5, 0),
        "gain_p": gain_p,
        "gain_i": gain_i,
        "boundary": boundary,
    }


# d_cosim vectors: (field, lowest bit, width) for each 32-bit port, in port order

INPUTS = {
    "d_in0": [("clk_ref", 0, 1), ("rst_n", 1, 1), ("preset_load", 2, 1), ("div_out", 3, 1),
              ("tdc_quad", 4, 4), ("tdc_vern", 8, VERN_N)],
    "d_in1": [("preset_coarse", 0, 5), ("preset_fine", 5, 6), ("preset_integral", 11, 10),
              ("preset_tail", 21, 4)],
    "d_in2": [("cal_nq", 0, 9), ("set_quadrant", 9, 2), ("set_count", 11, 5), ("preset_dither_gain", 16, 10)],
    "d_in3": [("gain_p", 0, 16), ("gain_i", 16, 16)],
}
OUTPUTS = {
    "d_out": [("coarse", 0, 5), ("fine", 5, 6), ("tail", 11, 4), ("en_bias_n", 15, 1), ("en_core_n", 16, 1),
              ("en_lane_n", 17, 1), ("en_tdc_n", 18, 1), ("en_div_n", 19, 1), ("lock", 20, 1), ("status", 21, 4),
              ("dither", 25, 4)],
}
# digital node stems of the logic's outputs in every deck; the enables arrive inverted
OUTPUT_NODES = {"coarse": "dc", "fine": "df", "tail": "dt", "en_bias_n": "den_bias", "en_core_n": "den_core",
                "en_lane_n": "den_lane", "en_tdc_n": "den_tdc", "en_div_n": "den_div", "lock": "dlock",
                "status": "dst", "dither": "dd"}


def vector_nodes(layout, signals, values, levels, unused):
    """Digital node names for d_cosim ports, most significant bit of the first port first.

    signals maps a field to its node stem (bit i is stem + str(i), a one-bit field is the stem);
    values maps a field to a constant, tied to the nodes high and low; other bits get unused(port, bit).
    """
    nodes = []
    for port, fields in layout.items():
        bits = [None] * VECTOR_BITS
        for name, first, width in fields:
            if first + width > VECTOR_BITS:
                raise MeasurementError(f"{port}.{name} runs past bit {VECTOR_BITS - 1}")
            for index in range(width):
                if bits[first + index] is not None:
                    raise MeasurementError(f"{port} bit {first + index} is used twice")
                if name in signals:
                    stem = signals[name]
                    bits[first + index] = stem if width == 1 else f"{stem}{index}"
                elif name in values:
                    bits[first + index] = levels[1] if (values[name] >> index) & 1 else levels[0]
                else:
                    raise MeasurementError(f"{port}.{name} is neither a signal nor a constant")
        nodes += [bit if bit is not None else unused(port, position) for position, bit in
                  reversed(list(enumerate(bits)))]
    return nodes


# deck

def deck(loop, library=LIBRARY):
    values = presets(loop)
    inputs = vector_nodes(
        INPUTS,
        {"clk_ref": "dclk", "rst_n": "drst", "preset_load": "dpreset", "div_out": "ddiv",
         "tdc_quad": "dq", "tdc_vern": "dv"},
        values, ("dlo", "dhi"), lambda port, bit: "dlo")
    outputs = vector_nodes(
        OUTPUTS,
        OUTPUT_NODES,
        {}, ("dlo", "dhi"), lambda port, bit: f"dnc{bit}")

    tzero = loop.first_edge + loop.edge_time / 2
    theta0 = values["boundary"] + loop.start_cycles
    period = 1 / loop.fref
    stop = loop.first_edge + loop.cycles * period + 2 * loop.tosc
    step = loop.tosc / loop.steps_per_cycle
    # the logic takes its settings on the first preset edge and waits four edges before the
    # loop closes, so the preset is held over those edges
    preset_end = loop.first_edge + (loop.preset_edges - 0.5) * period
    vern = " ".join(f"tv{i}" for i in reversed(range(VERN_N)))
    dvern = " ".join(f"dv{i}" for i in reversed(range(VERN_N)))
    codes = "c4 c3 c2 c1 c0 f5 f4 f3 f2 f1 f0"
    dcodes = "dc4 dc3 dc2 dc1 dc0 df5 df4 df3 df2 df1 df0"
    osc = (f"fnom={loop.fnom:g} fcenter={loop.fnom + loop.offset_hz:.9g} kv={loop.kv:g} "
           f"kc={loop.band_step:g} tzero={tzero:g} theta0={theta0:.9g} vdd={loop.vdd:g}")
    return f"""bamquad behavioural loop
.include {BEHAVIOURAL / 'osc.spice'}
.include {BEHAVIOURAL / 'tdc.spice'}
.include {BEHAVIOURAL / 'div.spice'}

* reference through a source resistance, reset released before the first edge, presets loaded on it
vref refsource 0 pulse(0 {loop.vdd:g} {loop.first_edge:g} {loop.edge_time:g} {loop.edge_time:g} \
{period / 2 - loop.edge_time:g} {period:g})
rref refsource ref 50
cref ref 0 10f
vreset reset 0 pwl(0 0 {loop.first_edge / 2:g} 0 {loop.first_edge / 2 + 20e-12:g} {loop.vdd:g})
vpreset preset 0 pwl(0 {loop.vdd:g} {preset_end:g} {loop.vdd:g} {preset_end + 20e-12:g} 0)
vhigh high 0 {loop.vdd:g}
vlow low 0 0

* loop
xosc ip in qp qn theta {codes} core high 0 bosc {osc}
xtdc ref theta tq3 tq2 tq1 tq0 {vern} 0 btdc vdd={loop.vdd:g} step={loop.tdc_step:g} \
offset={loop.tdc_offset:g} tosc={loop.tosc:g}
xdiv theta div 0 bdiv32 fnom={loop.fnom:g} tzero={tzero:g} vdd={loop.vdd:g}

* bridges; the TDC's outputs arrive tdc_valid after its edge
aclock [ref div reset preset high low] [dclk ddiv drst dpreset dhi dlo] fast
atdc [tq3 tq2 tq1 tq0 {vern}] [dq3 dq2 dq1 dq0 {dvern}] tdcout
alogic [{' '.join(inputs)}] [{' '.join(outputs)}] logic
adrive [{dcodes}] [{codes}] drive
aenable [den_core] [core] enable
.model fast adc_bridge in_low={loop.vdd / 2:g} in_high={loop.vdd / 2:g} rise_delay={loop.bridge_delay:g} \
fall_delay={loop.bridge_delay:g}
.model tdcout adc_bridge in_low={loop.vdd / 2:g} in_high={loop.vdd / 2:g} rise_delay={loop.tdc_valid:g} \
fall_delay={loop.tdc_valid:g}
.model logic d_cosim simulation="{library}" delay={loop.logic_delay:g}
.model drive dac_bridge out_low=0 out_high={loop.vdd:g} out_undef={loop.vdd / 2:g} input_load=1f \
t_rise={loop.driver_edge:g} t_fall={loop.driver_edge:g}
.model enable dac_bridge out_low={loop.vdd:g} out_high=0 out_undef={loop.vdd / 2:g} input_load=1f \
t_rise={loop.driver_edge:g} t_fall={loop.driver_edge:g}

.control
tran {step:g} {stop:g} 0 {step:g}
wrdata loop.txt v(ref) v(ip) v(in) v(theta) v(xosc.fcode) v(xosc.ccode)
.endc
.end
"""


# measurement

def wrap(delay, period):
    """delay folded into [-period/2, period/2)."""
    return (np.asarray(delay, float) + period / 2) % period - period / 2


def settle_cycles(deviation, limit=SETTLED_PS, tail=10):
    """First cycle from which every |deviation| stays under limit to the end of the run; the run's
    length when that leaves fewer than tail cycles, since a short quiet end proves nothing."""
    deviation = np.abs(np.asarray(deviation, float))
    if deviation.size == 0:
        raise MeasurementError("no cycles to judge")
    outside = np.nonzero(deviation >= limit)[0]
    first = 0 if outside.size == 0 else int(outside[-1] + 1)
    return first if deviation.size - first >= tail else deviation.size


def stop_cycle(errors_ps, target_ps, period_ps, hold=HOLD_CYCLES, limit=SETTLED_PS, mean_limit=MEAN_LIMIT_PS,
               halves=HALVES_PS):
    """First cycle at which the last hold cycles meet the stop rule, or None.

    The window's errors lie within limit of their own mean, its two halves' means differ by
    at most halves, and its mean error against the set point is within mean_limit of zero.
    """
    errors_ps = np.asarray(errors_ps, float)
    if errors_ps.ndim != 1 or errors_ps.size < hold or not np.all(np.isfinite(errors_ps)):
        raise MeasurementError(f"need {hold} finite cycles or more, got {errors_ps.size}")
    raw = wrap(errors_ps - target_ps, period_ps)
    for end in range(hold, raw.size + 1):
        window = raw[end - hold:end]
        centre = window.mean()
        if (np.max(np.abs(window - centre)) < limit and abs(centre) <= mean_limit
                and abs(window[:hold // 2].mean() - window[hold // 2:].mean()) <= halves):
            return end
    return None


def loop_figures(errors_ps, target_ps, period_ps, hold=HOLD_CYCLES):
    """Lock figures from the per-cycle phase error, in ps.

    start and lock errors are taken against the mean over the last hold cycles; the raw figures are
    taken against target_ps, the phase that the set point asks for.
    """
    errors_ps = np.asarray(errors_ps, float)
    if errors_ps.ndim != 1 or errors_ps.size <= hold or not np.all(np.isfinite(errors_ps)):
        raise MeasurementError(f"need more than {hold} finite cycles, got {errors_ps.size}")
    raw = wrap(errors_ps - target_ps, period_ps)
    window = raw[-hold:]
    centred = raw - window.mean()
    return {
        "start_error_ps": abs(centred[0]),
        "lock_error_ps": np.max(np.abs(centred[-hold:])),
        "lock_error_raw_ps": np.max(np.abs(window)),
        "hold_offset_ps": window.mean(),
        "hold_sigma_ps": window.std(),
        "settle_cycles": settle_cycles(raw),
        "settle_cycles_centred": settle_cycles(centred),
    }


def sample_at(time, value, instants):
    """value at instants, linearly interpolated; instants outside the record fail."""
    time, instants = np.asarray(time, float), np.asarray(instants, float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("sampling instant outside the record")
    return np.interp(instants, time, np.asarray(value, float))


def measure(record, loop, target):
    edges = waves.crossings(record["time"], record["ref"], loop.vdd / 2, "rise")
    if edges.size < loop.cycles:
        raise MeasurementError(f"{edges.size} reference edges, {loop.cycles} expected")
    edges = edges[:loop.cycles]
    swing = record["ip"] - record["in"]
    errors = lockerror.cycle_errors(edges, waves.crossings(record["time"], swing, 0.0, "rise"))
    figures = loop_figures(errors * 1e12, target * 1e12, loop.tosc * 1e12)
    # the code in force during each cycle
    fine = sample_at(record["time"], record["fcode"], edges + 0.5 / loop.fref)
    figures["fine_start"] = fine[0]
    figures["fine_hold_min"] = fine[-HOLD_CYCLES:].min()
    figures["fine_hold_max"] = fine[-HOLD_CYCLES:].max()
    return figures, errors, fine


def dominant_frequency(samples, rate):
    """Frequency of the largest spectral line of samples, DC left out."""
    samples = np.asarray(samples, float)
    if samples.size < 8 or not np.all(np.isfinite(samples)):
        raise MeasurementError("need eight finite samples or more")
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * np.hanning(samples.size)))
    if spectrum[1:].max() == 0:
        raise MeasurementError("samples are constant")
    return (1 + int(np.argmax(spectrum[1:]))) * rate / samples.size


def bang_bang(loop, sigmas_ps=(1.0, 1.5, 2.0, 3.0, 4.0)):
    """Loop in lock, where the TDC returns only half a step either side of the set point.

    For a phase with Gaussian spread sigma the TDC's small-signal gain is step/(sqrt(2 pi) sigma);
    without noise it rises until the loop sits at its stability edge, where it rings.
    """
    margin, ring = zloop.gain_margin(loop.kv, loop.alpha, loop.rho, loop.fref)
    result = {"gain_margin": margin, "ring_mhz": ring / 1e6,
              "relay_amplitude_ps": zloop.relay_amplitude(loop.tdc_step * 1e12, margin)}
    for sigma in sigmas_ps:
        gain = zloop.bang_bang_gain(loop.tdc_step * 1e12, sigma)
        label = f"{sigma:g}".replace(".", "p")
        result[f"tdc_gain_sigma_{label}ps"] = gain
        if gain < margin:
            bandwidth, peaking = zloop.response(loop.kv, loop.alpha, loop.rho, loop.fref, tdc_gain=gain)
            result[f"bandwidth_sigma_{label}ps_mhz"] = bandwidth / 1e6
            result[f"peaking_sigma_{label}ps_db"] = peaking
    return result


def run(loop=None, folder=ROOT / "build" / "behavioural"):
    loop = loop or Loop()
    if not LIBRARY.exists():
        raise spice.SimulationError(f"{LIBRARY} is missing; make cosim builds it")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = presets(loop)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(deck(loop), folder, "loop")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if "mismatched" in log:
        raise spice.SimulationError("d_cosim port counts do not match cosim_top")
    record = spice.read_wrdata(folder / "loop.txt", ["ref", "ip", "in", "theta", "fcode", "ccode"])
    target = (1 - values["boundary"] % 1) * loop.tosc
    figures, errors, fine = measure(record, loop, target)
    figures["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    np.savetxt(folder / "cycles.txt", np.column_stack([np.arange(errors.size), errors * 1e12, fine]),
               header="cycle error_ps fine_code", fmt=["%d", "%.3f", "%.3f"])
    return figures, errors


def main():
    loop = Loop()
    try:
        figures, errors = run(loop)
        errors_ps = errors * 1e12
        target_ps = (1 - presets(loop)["boundary"] % 1) * loop.tosc * 1e12
        stop = stop_cycle(errors_ps, target_ps, loop.tosc * 1e12)
        bandwidth, peaking = zloop.response(loop.kv, loop.alpha, loop.rho, loop.fref)
        linear = zloop.step_response(loop.kv, loop.alpha, loop.rho, loop.fref, loop.cycles)
        locked = errors_ps[-64:]
        extra = {
            "stop_cycle": -1 if stop is None else stop,
            "bandwidth_mhz": bandwidth / 1e6,
            "peaking_db": peaking,
            "slowest_pole_cycles": zloop.slowest_time_constant(loop.kv, loop.alpha, loop.rho, loop.fref),
            "linear_overshoot_pct": -100 * linear.min(),
            "linear_settle_cycles": settle_cycles(linear * figures["start_error_ps"]),
            "hold_peak_to_peak_ps": np.ptp(locked),
            "limit_cycle_mhz": dominant_frequency(locked, loop.fref) / 1e6,
        }
        extra.update(bang_bang(loop))
    except (spice.SimulationError, MeasurementError, lockerror.LockError, waves.WaveformError, zloop.LoopError) as error:
        print(f"behavioural loop failed: {error}", file=sys.stderr)
        return 1
    for name, value in {**figures, **extra}.items():
        print(f"{name} = {value:.6g}")
    if stop is None:
        print(f"behavioural loop failed: the stop rule was not met within {loop.cycles} cycles", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
