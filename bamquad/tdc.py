import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bamquad import spice
from bamquad.waves import crossings

T_OSC = 312.5e-12
QUADRANT = T_OSC / 4
CODES = 24

# the reference walks against the oscillator by a little over one period in steps under ff's vernier
# step (about 4.7 ps), so that every code and every seam is read
CYCLES = 94
WALK = 3.8e-12
PERIODS = 11
# the reference stays high past the tdc's slowest settling (about 2.4 ns at ss) and low long enough
# for its reset, as the chip's 5 ns halves do; with 1.3 ns high the reset overran the measurement at ss
REF_HIGH = 2.8e-9
REF_PERIOD = PERIODS * T_OSC + WALK
# under the loop's windowed drive the window must close between reference edges
WINDOW_PERIODS = 32
FIRST_EDGE = 3e-9
SKIP = 2

# the calibration ramp has the bench's reference and dither but reads every 1.4 codes at ff rather
# than every 0.9, for about half the bench's time: a 22-cycle ramp (four or five reads a quadrant)
# read Nq 10.44, 5.81 and 15.56 at tt, ss and ff against 11.44, 7.56 and 16.13 from the same fit on
# a 54-cycle one
CALIBRATION_CYCLES = 54
CALIBRATION_WALK = 1.1 * T_OSC / (CALIBRATION_CYCLES - 2)

# a calibration's reads can be split among runs side by side; every run starts with the ramp's own
# warm-up edges before its first read (under the window one before any window opens and one in the
# first window), so that each read follows the same previous read as in the whole ramp. Each run of
# the tdc deck holds about 1.1 GB whatever its length, and six runs a calibration put CI's machine
# out of memory, so the calibrations keep three
CALIBRATION_PIECES = 3

# dither codes change while the reference is low
DITHER_BITS = 4
DITHER_EDGE = 50e-12

# the logic's Nq and seam fields: Nq nine bits and the seam eight, four fraction bits each,
# the seam signed
NQ_MAX = 511 / 16
SEAM_MIN, SEAM_MAX = -128 / 16, 127 / 16

# outputs are read at the falling reference edge, where the logic captures them
READ_QUADRANT = REF_HIGH
READ_VERNIER = REF_HIGH

QUADRANT_CODES = {(1, 0, 0, 1): 0, (1, 1, 0, 0): 1, (0, 1, 1, 0): 2, (0, 0, 1, 1): 3}
PHASES = ("i", "q", "ib", "qb")
OUTPUTS = ("q3", "q2", "q1", "q0") + tuple(f"v{k}" for k in range(CODES))
# the tdc's delayed reference, probed inside it, gives the dither delay without the vernier, and its
# sampler clock the interval each read measures
INTERNAL = ("xtdc.refd", "xtdc.sclk")
# the vectors that deck() writes, in its order; the ramp and the calibration read them all
VECTORS = ("ref", *PHASES, *OUTPUTS, "supply", "buffer", "refd", "sclk")


class TdcError(ValueError):
    pass


def reference_period(walk, window=False):
    return (WINDOW_PERIODS if window else PERIODS) * T_OSC + walk


def dither_codes(cycles):
    """Dither codes 14, 7 and 0 over thirds of the ramp.

    Each step down moves the tdc's own reference back by seven units, so the ramp it sees overlaps
    itself there and its spacing never exceeds the walk; codes that change every cycle would leave
    gaps of up to twice the walk.
    """
    return np.array([14, 7, 0])[np.arange(cycles) * 3 // cycles]


def dither_sources(codes, vdd, ref_period, first_edge=FIRST_EDGE):
    """One pwl source a dither bit, through 100 ohm, holding each cycle's code from the falling
    reference edge before it."""
    lines = []
    for bit in reversed(range(DITHER_BITS)):
        levels = (np.asarray(codes) >> bit) & 1
        points = [f"0 {levels[0] * vdd}"]
        for k in range(1, len(levels)):
            start = first_edge + (k - 1) * ref_period + REF_HIGH + 200e-12
            points.append(f"{start:.6e} {levels[k - 1] * vdd} {start + DITHER_EDGE:.6e} {levels[k] * vdd}")
        lines.append(f"vdither{bit} dither_source{bit} 0 pwl({' '.join(points)})")
        lines.append(f"rdither{bit} dither_source{bit} dither{bit} 100")
    return "\n".join(lines)


def deck(corner, cycles=CYCLES, walk=WALK, name="tdc", window=False, edges=None):
    """The tdc driven through refbuf and two cml2cmos, every output loaded by a flop input.

    With window set, the cml pairs swing and the converters run only in the loop's window around
    each reference edge, as in the settling run, and the reference slows to WINDOW_PERIODS
    oscillator cycles and the walk, so that the window closes between edges.

    With edges, a range of the ramp's reference edges, the deck holds those edges alone. Its first
    edge comes edges.start walks after FIRST_EDGE, so that the oscillator meets every edge at the
    phase and dither code that it meets in the whole ramp, whose time runs edges.start reference
    periods less as many walks (whole oscillator periods) ahead.
    """
    from bamquad import behavioural

    vdd = corner["vdd"]
    ref_period = reference_period(walk, window)
    edges = range(cycles) if edges is None else edges
    if not 0 <= edges.start < edges.stop <= cycles or edges.step != 1:
        raise TdcError(f"edges {edges.start} to {edges.stop - 1} do not lie in a ramp of {cycles}")
    first_edge = FIRST_EDGE + edges.start * walk
    # the ramp's first edge comes before any window opens, and so must a piece's
    if window and first_edge >= behavioural.WINDOW_LEAD:
        raise TdcError(f"a piece's first edge at {first_edge * 1e9:.3f} ns would have a window")
    if window:
        swing = f"0.3 * max(0, min(1, v(window) / {vdd}))"
        pairs = "\n".join(f"b{node} {node}_source 0 v = {vdd - 0.3} + {swing} * sin(2 * pi * {1 / T_OSC:.9g} * time + {shift})"
                          for node, shift in (("ip", "0"), ("in", "pi"), ("qp", "-pi / 2"), ("qn", "pi / 2")))
        drive = "\n".join(behavioural.window_drive(first_edge, ref_period, vdd)
                          + ["xdwindow window 0 0 vdd vdd en_window sky130_fd_sc_hd__buf_2"])
        enable, max_step = "en_window", behavioural.WINDOW_MAX_STEP
    else:
        pairs = "\n".join(f"v{node} {node}_source 0 sin({vdd - 0.3} 0.3 {1 / T_OSC} 0 0 {shift})"
                          for node, shift in (("ip", 0), ("in", 180), ("qp", -90), ("qn", 90)))
        drive, enable, max_step = "", "vdd", T_OSC / 50
    dither = dither_sources(dither_codes(cycles)[edges.start:edges.stop], vdd, ref_period, first_edge)
    vernier = " ".join(f"v{k}" for k in reversed(range(CODES)))
    loads = "\n".join(f"xload_{name} {name} 0 0 vdd vdd nc_{name} sky130_fd_sc_hd__buf_2\ncwire_{name} {name} 0 5f"
                      for name in OUTPUTS)
    stop = first_edge + len(edges) * ref_period
    probes = " ".join(f"v({name})" for name in ("ref",) + PHASES + OUTPUTS)
    probes_after = " ".join(f"v({node})" for node in INTERNAL)
    return f"""tdc ramp, corner {corner['name']}
.include {corner['header']}
.include {corner['netlist']}
.include {Path('spice/tdc.spice').resolve()}

vdd vdd 0 {vdd}
vtdc vdd_tdc 0 {vdd}
vbuf vdd_buf 0 {vdd}

* reference, 100 ps edges from 50 ohm
vref ref_source 0 pulse(0 {vdd} {first_edge} 100p 100p {REF_HIGH - 100e-12} {ref_period})
rref ref_source ref_in 50
xrefbuf ref_in ref vdd_buf 0 refbuf

* dither code
{dither}

* cml pairs as the tdc cmlbuf gives them: 0.6 v swing a side below vdd, 830 ohm loads
{pairs}
rip ip_source ip 830
rin in_source in 830
rqp qp_source qp 830
rqn qn_source qn 830
xconvi ip in i ib {enable} vdd 0 cml2cmos
xconvq qp qn q qb {enable} vdd 0 cml2cmos
{drive}

xtdc ref i ib q qb q3 q2 q1 q0 {vernier} dither3 dither2 dither1 dither0 vdd vdd_tdc 0 tdc

* capture flop inputs, with a wire estimate
{loads}

.options method=trap klu bypass=1
.control
tran 1p {stop} 0 {max_step}
rusage time
wrdata {name}.dat {probes} i(vtdc) i(vbuf) {probes_after}
.endc
.end
"""


def increasing(data):
    """Waves with every repeated time point dropped; ngspice repeats the time of a breakpoint, which
    the windowed drive sets at each window edge."""
    time = np.asarray(data["time"], float)
    if time.ndim != 1 or time.size < 2:
        raise TdcError("the waves hold fewer than two time points")
    if np.any(np.diff(time) < 0):
        raise TdcError("the waves' time runs backwards")
    keep = np.concatenate([[True], np.diff(time) > 0])
    return {name: np.asarray(wave)[keep] for name, wave in data.items()}


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise TdcError("no finite values to pick the worst from")
    return float(values[np.argmax(np.abs(values))])


def levels(value, vdd):
    """Logic levels of samples: 1, 0, or -1 where the level is not within a fifth of a rail."""
    value = np.asarray(value, float)
    result = np.full(value.shape, -1)
    result[value > 0.8 * vdd] = 1
    result[value < 0.2 * vdd] = 0
    return result


def sample(time, waves, vdd):
    """Quadrant bits, vernier count, bubbles, undecided levels and settling of each measurement."""
    missing = [name for name in ("ref",) + OUTPUTS if name not in waves]
    if missing:
        raise TdcError(f"missing waves: {', '.join(missing)}")
    edges = crossings(time, waves["ref"], vdd / 2, "rise")
    edges = edges[SKIP:]
    edges = edges[edges + READ_VERNIER < time[-1]]
    if edges.size < 8:
        raise TdcError(f"only {edges.size} reference edges to read")
    quad = np.array([levels(np.interp(edges + READ_QUADRANT, time, waves[name]), vdd) for name in OUTPUTS[:4]]).T
    bits = np.array([levels(np.interp(edges + READ_VERNIER, time, waves[f"v{k}"]), vdd) for k in range(CODES)]).T
    settle = np.zeros(edges.size)
    for name in OUTPUTS:
        window = READ_QUADRANT if name in OUTPUTS[:4] else READ_VERNIER
        changes = crossings(time, waves[name], vdd / 2, "both")
        for index, edge in enumerate(edges):
            inside = changes[(changes > edge) & (changes <= edge + window)]
            if inside.size:
                settle[index] = max(settle[index], inside[-1] - edge)
    # a single undecided bit between the ones and the zeros is an arbiter still resolving a tie,
    # and either value it settles to is a right code, so it is read as a zero and counted
    count = (bits == 1).sum(axis=1)
    tie = np.array([row[n] < 0 and np.all(row[:n] == 1) and np.all(row[n + 1:] == 0) if n < CODES else False
                    for row, n in zip(bits, count)])
    bits[tie, count[tie]] = 0
    undecided = (quad < 0).any(axis=1) | (bits < 0).any(axis=1)
    quadrant = np.array([QUADRANT_CODES.get(tuple(row), -1) for row in quad])
    thermometer = np.array([np.array_equal(row, np.r_[np.ones(n), np.zeros(CODES - n)]) for row, n in zip(bits, count)])
    return {"ref": edges, "quadrant": quadrant, "count": count, "bubble": ~thermometer & ~undecided,
            "scattered": np.array([scattered(row) for row in bits]) & ~undecided,
            "undecided": undecided, "tie": tie, "settle": settle}


def scattered(bits):
    """Whether a vernier word is neither a thermometer code nor one whose last one and first zero
    have changed places, as two arbiters that the start and stop reached nearly together can leave."""
    bits = np.asarray(bits)
    count = int((bits == 1).sum())
    thermometer = np.r_[np.ones(count), np.zeros(bits.size - count)]
    if np.array_equal(bits, thermometer):
        return False
    if 0 < count < bits.size:
        thermometer[[count - 1, count]] = thermometer[[count, count - 1]]
        return not np.array_equal(bits, thermometer)
    return True


def boundaries(time, waves, vdd):
    """Rising crossings of the four phases at the tdc pins, with the phase index 0 to 3."""
    found = [(crossings(time, waves[name], vdd / 2, "rise"), index) for index, name in enumerate(PHASES)]
    times = np.concatenate([edges for edges, _ in found])
    index = np.concatenate([np.full(edges.size, k) for edges, k in found])
    order = np.argsort(times)
    return times[order], index[order]


def stop_delays(ref, quadrant, edge_times, edge_index):
    """Time from each reference edge to the boundary that ends its sampled quadrant.

    The boundary is the next rising edge of phase quadrant + 1, taken in the one oscillator period
    that the samples share: the circular mean of the first such delay centres that period.
    """
    ref, quadrant = np.asarray(ref, float), np.asarray(quadrant, int)
    if ref.shape != quadrant.shape or ref.size == 0:
        raise TdcError("reference edges and quadrants must be equal, non-empty arrays")
    if np.any((quadrant < 0) | (quadrant > 3)):
        raise TdcError("quadrants must be 0 to 3")
    first = np.full(ref.size, np.nan)
    for k in range(ref.size):
        later = edge_times[(edge_index == (quadrant[k] + 1) % 4) & (edge_times > ref[k])]
        if later.size:
            first[k] = later[0] - ref[k]
    if np.isnan(first).any():
        raise TdcError("a reference edge has no later phase edge")
    centre = T_OSC / (2 * np.pi) * np.angle(np.mean(np.exp(2j * np.pi * first / T_OSC)))
    return centre + (first - centre + T_OSC / 2) % T_OSC - T_OSC / 2


def characteristic(ref, quadrant, count, edge_times, edge_index, codes=CODES, dither=None):
    """Step, offset, codes a quadrant, seam gaps and monotonicity of the decoded phase.

    Decoding follows the output contract: the reference sits (delay) before the boundary that
    ends its quadrant, delay = step * count + offset, so its phase after the rising edge of i is
    quadrant boundary minus that delay. offset_codes is the code read when that boundary is at
    the sampling instant. The seam offsets that the logic removes are the median
    decoding errors of each quadrant; seam_gap_ps is the largest step between neighbours.

    With dither codes d, the tdc's own reference comes d delta late, so the delay is fitted as
    step * count + delta * d + offset and every figure after the fit refers to code 0.
    """
    ref, quadrant, count = (np.asarray(a) for a in (ref, quadrant, count))
    if not (ref.shape == quadrant.shape == count.shape) or ref.ndim != 1:
        raise TdcError("reference edges, quadrants and counts must be equal one-dimensional arrays")
    if np.any((count < 0) | (count > codes)):
        raise TdcError(f"counts must lie in 0 to {codes}")
    if np.unique(quadrant).size < 4:
        raise TdcError("the ramp does not cover all four quadrants")
    delay = stop_delays(ref, quadrant, edge_times, edge_index)

    # the first and last code of a quadrant hold part of a step only, so the fit leaves them out
    inside = (count > 0) & (count < codes)
    full = inside.copy()
    for k in range(4):
        chosen = quadrant == k
        full[chosen & ((count == count[chosen].min()) | (count == count[chosen].max()))] = False
    if full.sum() < 8 or np.ptp(count[full]) < 2:
        raise TdcError("too few unclipped vernier codes to fit a step")
    if dither is None:
        step, offset = np.polyfit(count[full], delay[full], 1)
        delta = 0.0
    else:
        dither = np.asarray(dither, float)
        if dither.shape != ref.shape or np.any((dither < 0) | (dither > 14)):
            raise TdcError("dither codes must be one a reference edge, 0 to 14")
        if np.ptp(dither[full]) < 7:
            raise TdcError("the dither codes do not spread over half their range")
        design = np.column_stack([count[full], dither[full], np.ones(full.sum())])
        (step, delta, offset), *_ = np.linalg.lstsq(design, delay[full], rcond=None)
        delay = delay - delta * dither
        ref = ref + delta * dither
    if step <= 0:
        raise TdcError(f"vernier code falls as the delay grows (step {step * 1e12:.2f} ps)")

    # phase of each reference edge after the rising edge of i, true and decoded
    i_edges = edge_times[edge_index == 0]
    before = np.searchsorted(i_edges, ref) - 1
    if np.any(before < 0):
        raise TdcError("a reference edge comes before the first edge of i")
    true_phase = np.unwrap((ref - i_edges[before]) / T_OSC * 2 * np.pi) / (2 * np.pi) * T_OSC
    decoded = (quadrant + 1) * QUADRANT - (step * count + offset)
    error = (decoded - true_phase + T_OSC / 2) % T_OSC - T_OSC / 2

    seam = np.array([np.median(error[quadrant == k]) for k in range(4)])
    jumps = np.roll(seam, -1) - seam
    residual = error - seam[quadrant]
    outlier = np.abs(residual) > 2 * step

    # a quadrant ends when its boundary reaches the sampling instant, half a quadrant below the
    # middle of the delays it holds; the middle does not lean on how close the ramp came to either seam
    end_code = np.mean([((delay[quadrant == k].min() + delay[quadrant == k].max() - QUADRANT) / 2 - offset) / step
                        for k in range(4)])

    widths = []
    for k in range(4):
        chosen = (quadrant == k) & full
        slope = np.polyfit(count[chosen], delay[chosen], 1)[0] if np.ptp(count[chosen]) >= 2 else np.nan
        widths.append(QUADRANT / slope)
    result = {
        "step_ps": step * 1e12,
        "offset_codes": end_code,
        "nq_codes": QUADRANT / step,
        "nq_min": np.nanmin(widths),
        "nq_max": np.nanmax(widths),
        "range_quadrants": codes * step / QUADRANT,
        "code_min": int(count.min()),
        "code_max": int(count.max()),
        "clipped": int(np.sum(~inside)),
        "seam_gap_ps": worst(jumps) * 1e12,
        "outliers": int(outlier.sum()),
        "error_rms_ps": float(np.sqrt(np.mean(residual[~outlier] ** 2))) * 1e12,
    }
    if dither is not None:
        result["delta_codes"] = delta / step
        result["dither_span_steps"] = 7 * delta / step
    return result


def intervals(time, clock, edge_times, edge_index, ref, vdd):
    """The interval each read measures: the phase of the tdc's sampler clock after the rising edge
    of i before it, unwrapped along the ramp.

    The clock is taken after the gates that follow the dither delay: the delayed reference's own
    edge changes shape with the dither code and put reads 0.3 ps out of order at ss.
    """
    delayed = crossings(time, clock, vdd / 2, "rise")
    later = np.searchsorted(delayed, ref)
    if np.any(later >= delayed.size):
        raise TdcError("a read has no sampler clock edge")
    delayed = delayed[later]
    i_edges = edge_times[edge_index == 0]
    before = np.searchsorted(i_edges, delayed) - 1
    if np.any(before < 0):
        raise TdcError("a sampler clock edge comes before the first edge of i")
    phase = (delayed - i_edges[before]) / T_OSC * 2 * np.pi
    return np.unwrap(phase) / (2 * np.pi) * T_OSC


def monotonic(interval, quadrant, count, undecided, nq, seam, step, codes=CODES):
    """Whether the logic's decoded phase (q + 1) Nq - r - seam never falls as the interval grows,
    except by one code where the quadrant changes.

    Reads are taken in order of their interval and the decoded phase is unwrapped by 4 Nq. An
    illegal quadrant or an undecided read fails, and so does a ramp whose widest spacing is a step
    or more, since a fall could hide in the gap. Returns the flag, the worst fall inside a quadrant
    and at a seam in codes (0 where none), and the widest spacing in steps.
    """
    interval, quadrant, count, undecided = (np.asarray(a) for a in (interval, quadrant, count, undecided))
    if not (interval.shape == quadrant.shape == count.shape == undecided.shape) or interval.ndim != 1:
        raise TdcError("intervals, quadrants, counts and undecided flags must be equal one-dimensional arrays")
    if interval.size < 8 or not np.all(np.isfinite(interval)):
        raise TdcError("too few reads or an interval that is not finite")
    if np.any((quadrant < -1) | (quadrant > 3)) or np.any((count < 0) | (count > codes)):
        raise TdcError(f"quadrants must be -1 to 3 and counts 0 to {codes}")
    if not (np.isfinite(nq) and nq > 0 and np.isfinite(seam) and np.isfinite(step) and step > 0):
        raise TdcError("Nq, seam and step must be finite, Nq and step positive")

    order = np.argsort(interval, kind="stable")
    spacing = float(np.max(np.diff(interval[order]))) / step
    legal = (quadrant >= 0) & ~undecided.astype(bool)
    order = order[legal[order]]
    decoded = (quadrant[order] + 1) * nq - count[order] - seam
    rise = (np.diff(decoded) + 2 * nq) % (4 * nq) - 2 * nq
    seam_crossed = quadrant[order][1:] != quadrant[order][:-1]
    inside_fall = float(max(0.0, -rise[~seam_crossed].min(initial=0.0)))
    seam_fall = float(max(0.0, -rise[seam_crossed].min(initial=0.0)))
    passed = legal.all() and spacing < 1 and inside_fall == 0 and seam_fall <= 1 + 1e-9
    return {"monotonic": int(passed), "fall_codes": inside_fall, "seam_fall_codes": seam_fall,
            "spacing_steps": spacing}


def dither_delay(time, ref, refd, codes, vdd, ref_period=REF_PERIOD):
    """Delay of the tdc's own reference a dither code, from a straight line through the delay
    from each bench reference edge to the next rising edge of refd against its cycle's code."""
    edges = crossings(time, ref, vdd / 2, "rise")
    edges = edges[edges > FIRST_EDGE - ref_period / 4][SKIP:]
    delayed = crossings(time, refd, vdd / 2, "rise")
    if edges.size < 8 or delayed.size < 8:
        raise TdcError("too few reference edges to fit the dither delay")
    later = np.searchsorted(delayed, edges)
    keep = later < delayed.size
    delay = delayed[later[keep]] - edges[keep]
    if np.any(delay > ref_period / 2):
        raise TdcError("a delayed reference edge is missing")
    code = cycle_codes(edges[keep], codes, ref_period)
    if np.ptp(code) < 7:
        raise TdcError("the dither codes do not spread over half their range")
    slope, _ = np.polyfit(code, delay, 1)
    return float(slope)


def power_at_reference(time, current, vdd, first_edge, ref_period, ref_rate=100e6):
    """Supply power at ref_rate from a run at 1/ref_period: the idle part before the first edge,
    plus the energy a reference cycle costs."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    idle = (time > 0.3 * first_edge) & (time < 0.95 * first_edge)
    busy = time > first_edge
    if idle.sum() < 2 or busy.sum() < 2:
        raise TdcError("no idle or busy part to measure power in")
    idle_power = -vdd * np.trapezoid(current[idle], time[idle]) / np.ptp(time[idle])
    busy_power = -vdd * np.trapezoid(current[busy], time[busy]) / np.ptp(time[busy])
    return idle_power + (busy_power - idle_power) * ref_period * ref_rate


def logic_settings(result):
    """Nq and seam offset as the logic's presets take them, in codes with four fraction bits.

    The logic decodes (q + 1) Nq - r - seam, which reaches (q + 1) Nq at the end of quadrant q only
    when the seam offset is minus the code read there.
    """
    if not (np.isfinite(result["nq_codes"]) and np.isfinite(result["offset_codes"])):
        raise TdcError("no finite Nq or seam offset")
    nq = round(result["nq_codes"] * 16) / 16
    seam = round(-result["offset_codes"] * 16) / 16
    if not 0 < nq <= NQ_MAX:
        raise TdcError(f"Nq {result['nq_codes']:.2f} does not fit the logic's field (up to {NQ_MAX})")
    if not SEAM_MIN <= seam <= SEAM_MAX:
        raise TdcError(f"seam offset {seam:.2f} does not fit the logic's field ({SEAM_MIN} to {SEAM_MAX})")
    return {"nq": nq, "seam": seam, "step_ps": result["step_ps"]}


def cycle_codes(ref, codes, ref_period=REF_PERIOD):
    """The dither code each reference edge met, from its cycle number."""
    cycle = np.round((np.asarray(ref) - FIRST_EDGE) / ref_period).astype(int)
    if np.any(cycle < 0) or np.any(cycle >= len(codes)):
        raise TdcError("a reference edge lies outside the dither sequence")
    return np.asarray(codes)[cycle]


def figures(data, vdd, ref_period=REF_PERIOD, dither=None):
    time = data["time"]
    found = sample(time, data, vdd)
    edge_times, edge_index = boundaries(time, data, vdd)
    good = (found["quadrant"] >= 0) & ~found["undecided"]
    codes = None if dither is None else cycle_codes(found["ref"][good], dither, ref_period)
    result = characteristic(found["ref"][good], found["quadrant"][good], found["count"][good], edge_times, edge_index,
                            dither=codes)
    result.update({
        "samples": int(found["ref"].size),
        "illegal_quadrants": int(np.sum(found["quadrant"] < 0)),
        "undecided": int(found["undecided"].sum()),
        "bubbles": int(found["bubble"].sum()),
        "ties": int(found["tie"].sum()),
        "settle_ns": float(found["settle"].max()) * 1e9,
        "power_mw": power_at_reference(time, data["supply"], vdd, FIRST_EDGE, ref_period) * 1e3,
        "refbuf_mw": power_at_reference(time, data["buffer"], vdd, FIRST_EDGE, ref_period) * 1e3,
    })
    if dither is not None and "sclk" in data:
        settings = logic_settings(decode_fit(found["ref"][good], found["quadrant"][good], found["count"][good],
                                             edge_times, edge_index, codes))
        interval = intervals(time, data["sclk"], edge_times, edge_index, found["ref"], vdd)
        result.update(monotonic(interval, found["quadrant"], found["count"], found["undecided"], settings["nq"],
                                settings["seam"], result["step_ps"] * 1e-12))
        result["logic_nq"] = settings["nq"]
        result["logic_seam"] = settings["seam"]
    else:
        result["monotonic"] = 0
    if dither is not None and "refd" in data:
        delta = dither_delay(time, data["ref"], data["refd"], dither, vdd, ref_period)
        result["delta_direct_ps"] = delta * 1e12
        result["dither_span_direct_steps"] = 7 * delta / (result["step_ps"] * 1e-12)
    return result


def ramp(corner, cycles, walk, name):
    """Run one ramp at the corner and return its figures and the CPU time it took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck(corner, cycles, walk, name), corner["folder"], name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    data = increasing(spice.read_wrdata(corner["folder"] / f"{name}.dat", list(VECTORS)))
    result = figures(data, corner["vdd"], reference_period(walk), dither_codes(cycles))
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return result, cpu


def decode_fit(ref, quadrant, count, edge_times, edge_index, dither, codes=CODES):
    """Nq, the code read at each quadrant's end, the step and the dither delay that fit the logic's
    decode (q + 1) Nq - r - seam best over a ramp.

    In a simulation the delay from each reference edge to the boundary that ends its quadrant is
    exact, while the vernier count carries the TDC's rounding and its uneven codes, so the count is
    fitted on the delay and the dither code, r = (delay - delta d) / step + c, over every unclipped
    read. That least-squares Nq is the one that keeps the decoded phase nearest a straight line over
    the cycle. The end code is the fitted count at the sampling instant, which lies half a quadrant
    below the middle of the delays each quadrant holds.
    """
    ref, quadrant, count, dither = (np.asarray(a) for a in (ref, quadrant, count, dither))
    if not (ref.shape == quadrant.shape == count.shape == dither.shape) or ref.ndim != 1:
        raise TdcError("reference edges, quadrants, counts and dither codes must be equal one-dimensional arrays")
    if np.any((count < 0) | (count > codes)) or np.any((dither < 0) | (dither > 14)):
        raise TdcError(f"counts must lie in 0 to {codes} and dither codes in 0 to 14")
    if np.unique(quadrant).size < 4:
        raise TdcError("the ramp does not cover all four quadrants")
    delay = stop_delays(ref, quadrant, edge_times, edge_index)
    inside = (count > 0) & (count < codes)
    if inside.sum() < 8 or np.ptp(count[inside]) < 4:
        raise TdcError("too few unclipped vernier codes to fit a step")
    if np.ptp(dither[inside]) < 7:
        raise TdcError("the dither codes do not spread over half their range")
    design = np.column_stack([delay[inside], dither[inside], np.ones(inside.sum())])
    (slope, per_code, constant), *_ = np.linalg.lstsq(design, count[inside].astype(float), rcond=None)
    if slope <= 0:
        raise TdcError("vernier code falls as the delay grows")
    step = 1 / slope
    delta = -per_code * step
    delay = delay - delta * dither
    lag = np.mean([(delay[quadrant == k].min() + delay[quadrant == k].max() - QUADRANT) / 2 for k in range(4)])
    return {"nq_codes": QUADRANT * slope, "offset_codes": slope * lag + constant, "step_ps": step * 1e12,
            "delta_codes": delta / step, "reads": int(inside.sum())}


def calibration_pieces(cycles=CALIBRATION_CYCLES, pieces=CALIBRATION_PIECES, warm_up=SKIP):
    """Ranges of the ramp's reference edges, one a run, whose reads (every edge from SKIP on) follow
    each other in order; every range begins warm_up edges before its first read."""
    if warm_up < SKIP or not 1 <= pieces <= cycles - SKIP:
        raise TdcError(f"{pieces} pieces with {warm_up} warm-up edges do not split a ramp of {cycles}")
    reads = np.array_split(np.arange(SKIP, cycles), pieces)
    return [range(max(int(part[0]) - warm_up, 0), int(part[-1]) + 1) for part in reads]


def piece_reads(data, vdd, edges, walk, window, first_read):
    """A run's reads from the ramp's edge first_read on and the phase edges around them, in the whole
    ramp's time, with the number of the ramp's edge that each read stands for."""
    ref_period = reference_period(walk, window)
    found = sample(data["time"], data, vdd)
    number = edges.start + np.round((found["ref"] - FIRST_EDGE - edges.start * walk) / ref_period).astype(int)
    keep = number >= first_read
    found = {name: value[keep] for name, value in found.items()}
    if not found["ref"].size:
        raise TdcError(f"the run of edges {edges.start} to {edges.stop - 1} holds no read from {first_read} on")
    ahead = edges.start * (ref_period - walk)
    found["ref"] = found["ref"] + ahead
    edge_times, edge_index = boundaries(data["time"], data, vdd)
    edge_times = edge_times + ahead
    # phase edges outside the run's reads belong to its warm-up, which the run before holds too
    near = (edge_times > found["ref"][0] - ref_period / 2) & (edge_times < found["ref"][-1] + ref_period / 2)
    return found, number[keep], edge_times[near], edge_index[near]


def calibrate(corner, window=False, pieces=1):
    """Nq, the seam offset, the mean step and the dither delay at the corner, from the bench's ramp
    run again in its folder, fitted as decode_fit() does; with window set, under the settling run's
    windowed drive. With pieces over one, the ramp's reads are split among that many runs side by
    side, as calibration_pieces() gives them."""
    name = "tdc_calibrate_window" if window else "tdc_calibrate"
    if pieces == 1:
        runs = [(name, range(CALIBRATION_CYCLES))]
    else:
        runs = [(f"{name}_{index}", edges) for index, edges in enumerate(calibration_pieces(pieces=pieces))]

    def simulate(run):
        piece, edges = run
        return spice.run(deck(corner, CALIBRATION_CYCLES, CALIBRATION_WALK, piece, window, edges), corner["folder"],
                         piece)

    began = time.monotonic()
    with ThreadPoolExecutor(len(runs)) as pool:
        logs = list(pool.map(simulate, runs))
    wall = time.monotonic() - began
    waves = [(increasing(spice.read_wrdata(corner["folder"] / f"{piece}.dat", list(VECTORS))), edges)
             for piece, edges in runs]
    settings = calibration_settings(waves, corner["vdd"], window=window)
    # the runs' own CPU time, which runs in other threads do not add to
    settings["cpu_s"] = sum(spice.cpu_seconds(log) for log in logs)
    settings["wall_s"] = wall
    return settings


def calibration_reads(found):
    """The reads that a calibration fits: a legal quadrant and every level decided. A scattered
    vernier word fails the calibration, since arbiters that no stop edge clocked keep their
    power-up word, whose count reads as a code."""
    good = (found["quadrant"] >= 0) & ~found["undecided"]
    faults = int(np.sum(found["scattered"] & good))
    if faults:
        raise TdcError(f"{faults} of {int(good.sum())} reads hold a scattered vernier word")
    return good


def joined_reads(runs, vdd, cycles=CALIBRATION_CYCLES, walk=CALIBRATION_WALK, window=False):
    """Every read of the calibration ramp, from the waves of one run or of several, each given as
    (waves, edges) in the ramp's order, and the phase edges around them, in the whole ramp's time."""
    if isinstance(runs, dict):
        runs = [(runs, range(cycles))]
    if not runs:
        raise TdcError("no calibration runs to read")
    parts, first_read = [], SKIP
    for data, edges in runs:
        parts.append(piece_reads(data, vdd, edges, walk, window, first_read))
        first_read = edges.stop
    numbers = np.concatenate([part[1] for part in parts])
    if not np.array_equal(numbers, np.arange(SKIP, cycles)):
        raise TdcError(f"the runs read edges {numbers.tolist()}, not each of {SKIP} to {cycles - 1} once")
    found = {name: np.concatenate([part[0][name] for part in parts]) for name in parts[0][0]}
    edge_times = np.concatenate([part[2] for part in parts])
    edge_index = np.concatenate([part[3] for part in parts])
    return found, edge_times, edge_index


def calibration_settings(runs, vdd, cycles=CALIBRATION_CYCLES, walk=CALIBRATION_WALK, window=False):
    """The logic's Nq and seam, the step and delta from the calibration ramp's waves, of one run or
    of its pieces (joined_reads())."""
    found, edge_times, edge_index = joined_reads(runs, vdd, cycles, walk, window)
    good = calibration_reads(found)
    ref = found["ref"][good]
    result = decode_fit(ref, found["quadrant"][good], found["count"][good], edge_times, edge_index,
                        cycle_codes(ref, dither_codes(cycles), reference_period(walk, window)))
    settings = logic_settings(result)
    settings["delta_codes"] = result["delta_codes"]
    settings["reads"] = result["reads"]
    return settings


def main():
    corner = spice.corner()
    result, cpu = ramp(corner, CYCLES, WALK, "tdc")
    result["seam_codes"] = -result["offset_codes"]
    result["tdc_cpu_s"] = cpu
    # the whole deck (reference buffer, two converters and the tdc) a simulated nanosecond
    result["cpu_s_per_ns"] = cpu / ((FIRST_EDGE + CYCLES * REF_PERIOD) * 1e9)
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
