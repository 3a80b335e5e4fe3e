import argparse
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bamquad import behavioural, control, lockerror, model, osc, spice, tdc, waves, zloop

ROOT = Path(__file__).resolve().parent.parent
LEVELS = [ROOT / "spice" / name for name in ("qvco.spice", "lanes.spice", "divider.spice", "tdc.spice", "bamquad.spice")]
BEHAVIOURAL = [ROOT / "spice" / "behavioural" / name for name in ("osc.spice", "div.spice")]
LIBRARY = ROOT / "build" / "cosim" / "cosim_top.so"

FREF = 100e6
FOSC = 3.2e9
TOSC = 1 / FOSC
KV_NOMINAL = 0.38e6
VERN_N = 24
HOLD = 30
LOCK_LIMIT = 10e-12
MEAN_LIMIT = 3e-12
DRIFT_LIMIT = 2e-12
START_LEAST = 100e-12

# settling run: at most this many reference cycles after the presets, judged by the stop rule;
# it runs SETTLE_MARGIN cycles past the window end that settle_plan() gives
SETTLE_CYCLES = 110
SETTLE_MARGIN = 8
# the plan's spread of the start, in vernier steps: at tt the TDC read the start 1.1 steps short
START_SPREAD = 1.25
# the settling run's phase is read at its last preset edge, inside the window's second opening,
# since the converters come out of the operating point disabled and settle in the first one
SETTLE_PRESETS = 3
# the settling run starts this far from its set point, which leaves room for the lock phase to sit
# a few ps from the set point's boundary; set points lie within MID_SPAN codes of mid-quadrant
SETTLE_START = 118e-12
MID_SPAN = 2

# short run on transistors alone, started about this far from lock
SHORT_CYCLES = 10
SHORT_PRESETS = 5
SHORT_START = 50e-12
# the whole deck's frequency at the preset code is taken over this many reference cycles before
# the last preset edge
FREQUENCY_CYCLES = 2
# the whole deck's frequency drift after its presets is carried on shrinking by at least this a cycle
DRIFT_RATIO = 0.95
# the start kicks come this long after the first reference edge
KICK_AT = 2e-9

# the whole deck as the chip's standby exit: one preset edge loads the retained codes, the deck asks
# for standby on cosim_top's request bit over STANDBY_EDGES more edges and then leaves it, and the
# logic raises the enables, waits its wake wait and relocks; STANDBY_CYCLES loop cycles follow, as
# many as one run of about 2.7 h of CPU holds at the whole deck's 6.6 s a simulated ns (reset,
# preset, standby and the 80-edge wake wait take 89 edges of the 150)
STANDBY_PRESETS = 1
STANDBY_EDGES = 5
STANDBY_CYCLES = 61
STANDBY_BIT = ("standby", 25, 1)
# Verilator's registers power up at zero and out of reset, which leaves the wake wait at 0, so the
# standby exit pulses rst_n low after the first edge; the reset releases on the second edge after
# it and the presets then run on from the third
RESET_EDGES = 3
RESET_AT = 3e-9
RESET_WIDTH = 100e-12
# the thermal kick reaches the I tank this long after the enables leave the logic
STANDBY_KICK = 1e-9

# band search stand-in: frequencies at a few codes, each measured over WINDOW after SETTLE
SETTLE = 4e-9
WINDOW = 3e-9
PROBE_CODES = (0, 16, 31)

FIRST_EDGE = 0.3e-9
REF_EDGE = 200e-12
BRIDGE_DELAY = 1e-12
# the logic's clock-to-output delay, the kit's dfxtp_1 at a buffer's load (tt 025C 1v80, ss 100C 1v60,
# ff n40C 1v95); its dither code must reach ref_dtc after the TDC's sampler clock has left it, about
# 0.3 ns after the reference edge at tt: at 100 ps a standalone deck of ref_dtc and ref_gate behind
# the kit buffers gave 0.61 ps a code with 1.2 ps rms scatter, against 0.84 ps with the code steady
LOGIC_DELAY = {"tt": 270e-12, "ss": 570e-12, "ff": 170e-12}
DRIVER_EDGE = 50e-12
STEPS_PER_CYCLE = 50
# per-cycle records of both runs, in the run folder, for make loop-plot
RECORDS = "loop_records.npz"
WHOLE_RECORDS = "loop_whole_records.npz"
# tdc outputs are read this long after their reference edge, inside their valid time
TDC_READ = 4e-9
# grid of the second record, which holds the slow signals
SLOW_STEP = 250e-12
# the logic moves the dither code just after a reference edge, for the next edge; it is read
# this long before the edge that it delays
DITHER_READ = 2e-9

CODE_NODES = "c4 c3 c2 c1 c0 f5 f4 f3 f2 f1 f0 t3 t2 t1 t0".split()
ENABLE_NODES = "en_bias en_core en_lane en_tdc en_div".split()
DITHER_NODES = [f"dither{bit}" for bit in reversed(range(4))]
TDC_NODES = ["q3", "q2", "q1", "q0"] + [f"v{index}" for index in reversed(range(VERN_N))]
FINE_NODES = [f"f{bit}" for bit in reversed(range(6))]


class LoopError(RuntimeError):
    pass


class CopyMismatch(LoopError):
    """The logic's Python copy left the run's fine codes: a broken bench, not a result."""


@dataclass
class Start:
    coarse: int
    fine: int
    kv: float
    band_step: float = 16e6
    frequency: float = FOSC
    amplitude: float = 0.3
    nq: float = 12.0
    seam: float = 0.0
    step: float = 6.5e-12
    integral_offset: float = 0.0
    dither_gain: float = 0.0
    tail: int = osc.TAIL_CODE
    set_quadrant: int = 0
    set_count: int = 0
    bias: dict = field(default_factory=dict)

    @property
    def nq_logic(self):
        """Nq as the logic holds it, with four fraction bits."""
        return round(self.nq * 16) / 16

    @property
    def phase_set(self):
        """The set point in the logic's codes: the boundary below count set_count of quadrant set_quadrant."""
        return (self.set_quadrant + 1) * self.nq_logic - self.set_count - 0.5


# decoding, as the logic does it

def quadrant(i_bit, q_bit):
    """Quadrant from the I and Q samples: 10, 11, 01, 00 are quadrants 0 to 3."""
    return {(1, 0): 0, (1, 1): 1, (0, 1): 2, (0, 0): 3}[(int(i_bit), int(q_bit))]


def vernier_count(bits):
    """Thermometer count after a three-neighbour majority filter (v0 first)."""
    bits = np.asarray(bits, int)
    if bits.ndim != 1 or bits.size < 2 or not np.all((bits == 0) | (bits == 1)):
        raise LoopError("vernier bits must be a list of zeros and ones")
    padded = np.concatenate([[1], bits, [0]])
    filtered = (padded[:-2] + padded[1:-1] + padded[2:]) >= 2
    return int(np.count_nonzero(filtered))


def decoded_phase(quad, vern, nq, seam):
    """Phase in vernier codes, (q + 1) Nq - r - seam, as the logic's decoder gives it; quad is I Q Ib Qb."""
    return (quadrant(quad[0], quad[1]) + 1) * nq - vernier_count(vern) - seam


def boundary(point, nq, seam):
    """The vernier code boundary nearest point (codes) as (quadrant, count): the count changes from
    count to count + 1 there, at (quadrant + 1) nq - seam - count - 0.5."""
    quarter = int(np.floor(point / nq)) % 4
    top = (quarter + 1) * nq - seam
    return quarter, max(int(round(top - point % (4 * nq) - 0.5)), 0)


def boundary_phase(quarter, count, nq, seam):
    return (quarter + 1) * nq - seam - count - 0.5


def start_set_point(phase_codes, nq, seam, least_codes, span=MID_SPAN):
    """Set point on a vernier boundary within span codes of a quadrant's middle whose distance from
    the start phase (codes) is the least that reaches least_codes, as (quadrant, count, distance);
    where none reaches it, the furthest.

    A start just over the bench's least start settles soonest, and the middle of a quadrant keeps
    the lock away from the seams, where the TDC can read the neighbouring quadrant.
    """
    cycle = 4 * nq
    candidates = []
    for quarter in range(4):
        top = (quarter + 1) * nq - seam
        middle = int(round(top - 0.5 - (quarter + 0.5) * nq))
        for count in range(middle - span, middle + span + 1):
            point = boundary_phase(quarter, count, nq, seam)
            distance = abs((phase_codes - point + cycle / 2) % cycle - cycle / 2)
            candidates.append((quarter, count, distance))
    reaching = [c for c in candidates if c[2] >= least_codes]
    if reaching:
        return min(reaching, key=lambda c: c[2])
    return max(candidates, key=lambda c: c[2])


def near_set_point(phase_codes, nq, seam, offset_codes):
    """Set point (quadrant, count) on a code boundary offset_codes from the start phase, on the side
    further from a seam."""
    cycle = 4 * nq
    best = None
    for sign in (1, -1):
        quarter, count = boundary((phase_codes + sign * offset_codes) % cycle, nq, seam)
        point = boundary_phase(quarter, count, nq, seam)
        seam_gap = min(abs(point - nq * k) for k in range(5))
        if best is None or seam_gap > best[2]:
            best = (quarter, count, seam_gap)
    return best[:2]


# lock figures

def stop_rule(errors, logic_errors, hold=HOLD):
    """First window of hold cycles that meets the stop rule, or None.

    The lock phase is the window's mean phase error; every cycle in it lies within LOCK_LIMIT of
    that, its two halves differ by at most DRIFT_LIMIT, and the logic's own mean error over it is
    within MEAN_LIMIT of zero. Every logic error in it must also lie within LOCK_LIMIT, since a TDC
    that reads alternate quadrants gives a mean near zero while the loop sits off its set point.
    """
    errors = np.asarray(errors, float)
    logic_errors = np.asarray(logic_errors, float)
    if errors.shape != logic_errors.shape or errors.ndim != 1:
        raise LoopError("phase and logic errors must be equal lists")
    if not np.all(np.isfinite(errors)) or not np.all(np.isfinite(logic_errors)):
        raise LoopError("an error is not a number")
    for end in range(hold, errors.size + 1):
        window = errors[end - hold:end]
        lock = window.mean()
        drift = window[hold // 2:].mean() - window[:hold // 2].mean()
        logic = logic_errors[end - hold:end]
        if (np.max(np.abs(window - lock)) < LOCK_LIMIT and abs(drift) <= DRIFT_LIMIT
                and abs(logic.mean()) <= MEAN_LIMIT and np.max(np.abs(logic)) < LOCK_LIMIT):
            return end
    return None


def lock_summary(result):
    """The lock figures that the bench prints from a result of lock_figures(), in ps and cycles."""
    return {
        "stop_rule_met": int(result["met"]),
        "start_error_ps": result["start_error"] * 1e12,
        "lock_error_ps": result["lock_error"] * 1e12,
        "window_error_ps": result["window_error"] * 1e12,
        "largest_error_ps": result["largest_error"] * 1e12,
        "lock_drift_ps": result["lock_drift"] * 1e12,
        "logic_mean_error_ps": result["logic_mean_error"] * 1e12,
        "logic_peak_error_ps": result["logic_peak_error"] * 1e12,
        "settle_cycle": result["settle_cycle"],
    }


def lock_figures(errors, logic_errors, hold=HOLD):
    """Start and lock figures of a settling run, in seconds, judged at the first window that meets
    the stop rule or, where none does, at the run's last hold cycles.

    The window error is the window's largest gap to its mean phase, and the largest error the worse
    of that and the logic's largest own error over the window. With the rule met the window's mean
    is the lock phase, the lock error is the window error, and relative holds the errors unwrapped
    around the lock phase, against which the start error is taken. With the rule missed the mean is
    no lock phase: a TDC that reads two quadrants in turn can hold the phase within a few ps of its
    mean while the logic's error swings by tens, so the lock error is the largest error, and relative
    and the start error are taken against the set point as the logic read it at the first edge. Later
    reads can be a quadrant off there, so they do not enter the set point.
    """
    end = stop_rule(errors, logic_errors, hold)
    errors, logic_errors = np.asarray(errors, float), np.asarray(logic_errors, float)
    met = end is not None
    if not met:
        if errors.size < hold:
            raise LoopError(f"{errors.size} cycles are too few to judge a hold of {hold}")
        end = errors.size
    lock = errors[end - hold:end].mean()
    window = (errors[end - hold:end] - lock + TOSC / 2) % TOSC - TOSC / 2
    window_error = float(np.max(np.abs(window)))
    largest = max(window_error, float(np.max(np.abs(logic_errors[end - hold:end]))))
    reference = lock if met else errors[0] + logic_errors[0]
    relative = (errors - reference + TOSC / 2) % TOSC - TOSC / 2
    return {
        "met": met,
        "lock_error": window_error if met else largest,
        "window_error": window_error,
        "largest_error": largest,
        "start_error": float(abs(relative[0])),
        "lock_phase": float(lock % TOSC),
        "lock_drift": float(window[hold // 2:].mean() - window[:hold // 2].mean()),
        "logic_mean_error": float(np.mean(logic_errors[end - hold:end])),
        "logic_peak_error": float(np.max(np.abs(logic_errors[end - hold:end]))),
        "settle_cycle": end - hold,
        "relative": relative,
    }


# deck

INPUTS = dict(behavioural.INPUTS)
INPUTS["d_in0"] = [field if field[0] != "tdc_vern" else ("tdc_vern", 8, VERN_N) for field in INPUTS["d_in0"]]
BIAS_NODES = ["vbn", "vb", "vbody", "xbias.pg", "xbias.na", "xbias.sr", "xbias.st"]


def bias_point(corner):
    """Operating point of the bias at this corner, enabled, to preset its nodes in the loop run."""
    names = [node.replace("xbias.", "x1.") if "." in node else node for node in BIAS_NODES]
    lines = [f"* bias operating point, {corner['name']}", f".include {corner['header']}",
             f".include {corner['netlist']}", f"vdd vdd 0 {corner['vdd']}",
             "x1 vdd vbn vb vbody vdd 0 bias_beta", ".control", "op",
             *(f"print v({name})" for name in names), ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", corner["folder"], "loop_bias")
    values = spice.measures(log, [f"v({name})" for name in names])
    return {node: values[f"v({name})"] for node, name in zip(BIAS_NODES, names)}


def gains(start):
    """Filter gains scaled by the measured K_v, so that the loop gain is the nominal one."""
    scale = KV_NOMINAL / start.kv
    return zloop.ALPHA * scale, zloop.RHO * scale


def settle_plan(start, code, start_error, cycles=SETTLE_CYCLES):
    """Integrator preset, in fine codes off start.fine, with which the phase-domain model meets the
    stop rule soonest at its worst over the neighbouring presets and over starts START_SPREAD
    vernier steps either side of start_error (s, positive for a late oscillator), and that worst
    cycle (the end of its window, counted from the last preset edge).

    A pure phase step excites the slow closed-loop pole, whose tail keeps the mean error over 3 ps
    for about 140 cycles; the right integrator start leaves that pole almost unexcited. The model
    holds the logic's wait after the presets, its latency, its whole fine codes and its own error
    with the g_d that its LMS tracks. The worst case is taken because the TDC reads the start
    across one or two quadrant seams, where its codes are uneven, and the soonest preset often lies
    next to one whose integrator is left over the lock code and holds the logic's error off zero.
    """
    offsets = [offset for offset in np.arange(-6, 6 + 1 / 32, 1 / 16) if 0 <= start.fine + offset <= 63]
    starts = [start_error + side * START_SPREAD * start.step for side in (-1, 0, 1)]
    ends = []
    for offset in offsets:
        trial = Start(**{**start.__dict__, "integral_offset": float(offset)})
        found = []
        # the planned start first, since most presets miss there and need no other
        for error in (starts[1], starts[0], starts[2]):
            errors, own = model_errors(trial, code, error, cycles, SETTLE_PRESETS, own=True)
            found.append(stop_rule(errors, own))
            if found[-1] is None:
                break
        ends.append(None if None in found else max(found))
    best = None
    for index, offset in enumerate(offsets):
        around = ends[max(index - 1, 0):index + 2]
        if None in around:
            continue
        worst = max(around)
        if best is None or worst < best[1]:
            best = (float(offset), worst)
    if best is None:
        raise LoopError(f"the model meets the stop rule within {cycles} cycles for no integrator preset")
    return best


def logic_presets(start):
    gain_p, gain_i = zloop.fixed_gains(*gains(start), start.nq_logic)
    return {
        "preset_coarse": behavioural.fixed(start.coarse, 5, 0),
        "preset_fine": behavioural.fixed(start.fine, 6, 0),
        "preset_integral": behavioural.fixed(start.fine + start.integral_offset, 10),
        "preset_tail": behavioural.fixed(start.tail, 4, 0),
        "cal_nq": behavioural.fixed(start.nq_logic, 9),
        "set_quadrant": behavioural.fixed(start.set_quadrant, 2, 0),
        "set_count": behavioural.fixed(start.set_count, 5, 0),
        "preset_dither_gain": behavioural.fixed(start.dither_gain, 10, zloop.DITHER_FRACTION_BITS, signed=True),
        "gain_p": gain_p,
        "gain_i": gain_i,
    }


def analog_part(corner, start, whole, window=False):
    """The whole chip, or the settling run's tdc path around a behavioural oscillator and divider,
    whose oscillator and converters run in a window around each reference edge where window is set."""
    if whole:
        chip = " ".join(["ref_in", "ref"] + CODE_NODES + ENABLE_NODES + DITHER_NODES + ["div_out"] + TDC_NODES
                        + ["cki", "ckib", "ckq", "ckqb", "vdd", "0"])
        return [f"xchip {chip} bamquad"], "xchip."
    fcenter = start.frequency + start.kv * (start.fine - 32) + start.band_step * (start.coarse - 16)
    fitted = (f"fnom={FOSC:g} fcenter={fcenter:.9g} kv={start.kv:.6g} kc={start.band_step:.6g} "
              f"tzero={FIRST_EDGE:g} theta0=0 vdd={corner['vdd']:g} amp={start.amplitude:.4g}")
    return [
        "* oscillator and divider fitted to this corner's oscillator runs",
        f"xosc ip in qp qn theta {' '.join(CODE_NODES[:11])} en_core {'window' if window else 'vdd'} 0 bosc {fitted}",
        f"xdivider theta div_out 0 bdiv32 fnom={FOSC:g} tzero={FIRST_EDGE:g} vdd={corner['vdd']:g}",
        "* bias, enables and the tdc path on transistors",
        "xbias ben_bias vbn vb vbody vdd 0 bias_beta",
        "xden_bias en_bias 0 0 vdd vdd ben_bias sky130_fd_sc_hd__buf_2",
        "xden_tdc en_tdc 0 0 vdd vdd ben_tdc sky130_fd_sc_hd__buf_2",
        "xden_div en_div 0 0 vdd vdd ben_div sky130_fd_sc_hd__buf_2",
        *(f"xd{node} {node} 0 0 vdd vdd b{node} sky130_fd_sc_hd__buf_2" for node in DITHER_NODES),
        *(f"cw{node} b{node} 0 20f" for node in DITHER_NODES),
        *(["* the converters' window enable, as the logic will drive it",
           "xdwindow window 0 0 vdd vdd bwindow sky130_fd_sc_hd__buf_2"] if window else []),
        # the q side's dummy divider stays disabled, its gates still loading the q buffer: clocked in
        # bursts by the windowed buffer, its latch stopped ngspice at tt with a time step too small
        f"xpath ref_in ref ip in qp qn vbn ben_tdc {'bwindow' if window else 'ben_tdc'} {'0' if window else 'ben_div'} "
        f"{' '.join('b' + node for node in DITHER_NODES)} "
        f"bip bin {' '.join(TDC_NODES)} vdd 0 tdc_path",
        "* the divider's input stage as the i buffer's load: its coupling capacitor in series with its gates",
        "cdivp bip 0 20f",
        "cdivn bin 0 20f",
    ], ""


def run_length(cycles, presets):
    """Simulated time of a closed-loop run (s), as loop_deck() sets its stop."""
    return FIRST_EDGE + (presets + cycles) / FREF + 2 * TOSC


def cpu_between(before, after):
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def logic_delay(corner):
    """The logic's clock-to-output delay in the loop decks at this corner (s)."""
    if corner["name"] not in LOGIC_DELAY:
        raise LoopError(f"no logic delay for corner {corner['name']}")
    return LOGIC_DELAY[corner["name"]]


def loop_deck(corner, start, cycles, presets, whole, window=None, standby=None):
    """A closed-loop deck and the names of the vectors in its two records.

    The first record holds the reference, the I tank and the divider at every time point; the
    second holds the tdc outputs and the fine code on a grid of SLOW_STEP. standby, where given, is
    the plan of standby_plan(): the deck then asks for standby after its presets and leaves it.
    """
    vdd = corner["vdd"]
    period = 1 / FREF
    layout, signals = INPUTS, {"clk_ref": "dclk", "rst_n": "drst", "preset_load": "dpreset", "div_out": "ddiv",
                               "tdc_quad": "dq", "tdc_vern": "dv"}
    if standby:
        layout = {port: fields + ([STANDBY_BIT] if port == "d_in1" else []) for port, fields in INPUTS.items()}
        signals = {**signals, "standby": "dstandby"}
    inputs = behavioural.vector_nodes(layout, signals, logic_presets(start), ("dlo", "dhi"), lambda port, bit: "dlo")
    outputs = behavioural.vector_nodes(
        behavioural.OUTPUTS,
        behavioural.OUTPUT_NODES,
        {}, ("dlo", "dhi"), lambda port, bit: f"dnc{bit}")
    preset_end = FIRST_EDGE + (presets - 0.5) * period
    stop = run_length(cycles, presets if not standby else standby["lead"])
    step = TOSC / STEPS_PER_CYCLE
    window = not whole if window is None else window
    part, prefix = analog_part(corner, start, whole, window)
    if window:
        part += behavioural.window_drive(FIRST_EDGE, period, vdd)
    fast = ["v(ref)", f"v({prefix}ip)", f"v({prefix}in)", "v(div_out)"]
    slow = [f"v({node})" for node in TDC_NODES + FINE_NODES + DITHER_NODES]
    digital = " ".join(f"d{name}" for name in CODE_NODES)
    analog = " ".join(CODE_NODES)
    enables = " ".join(f"d{name}" for name in ENABLE_NODES)
    bias = " ".join(f"v({prefix}{node})={value:.4f}" for node, value in start.bias.items())
    lines = [
        f"* bamquad closed loop, {'whole' if whole else 'settling'}, {corner['name']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        *(f".include {level}" for level in LEVELS + ([] if whole else BEHAVIOURAL)),
        f"vdd vdd 0 {vdd}",
        "* reference from a 50 ohm source",
        f"vref refsource 0 pulse(0 {vdd} {FIRST_EDGE - REF_EDGE / 2:g} {REF_EDGE:g} {REF_EDGE:g} "
        f"{period / 2 - REF_EDGE:g} {period:g})",
        "rref refsource ref_in 50",
        *part,
        "* out of reset from the start; presets held while bias and oscillator settle",
        f"vpreset preset 0 pwl(0 {vdd} {preset_end:g} {vdd} {preset_end + 20e-12:g} 0)",
        f"vhigh high 0 {vdd}",
        "vlow low 0 0",
        *(start_kicks(prefix, whole) if not standby else standby_lines(corner, standby, prefix)),
        "* bridges",
        f"aclock [ref div_out {'resetn' if standby else 'high'} preset high low] [dclk ddiv drst dpreset dhi dlo] sense",
        *(["astandby [request] [dstandby] sense"] if standby else []),
        f"atdc [{' '.join(TDC_NODES)}] [dq3 dq2 dq1 dq0 {' '.join(f'dv{i}' for i in reversed(range(VERN_N)))}] sense",
        f"alogic [{' '.join(inputs)}] [{' '.join(outputs)}] logic",
        f"adrive [{digital}] [{analog}] drive",
        f"aenable [{enables}] [{' '.join(ENABLE_NODES)}] enable",
        f"adither [{' '.join(f'dd{node[-1]}' for node in DITHER_NODES)}] [{' '.join(DITHER_NODES)}] drive",
        f".model sense adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay={BRIDGE_DELAY:g} "
        f"fall_delay={BRIDGE_DELAY:g}",
        f'.model logic d_cosim simulation="{LIBRARY}" delay={logic_delay(corner):g}',
        f".model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2:g} input_load=1f "
        f"t_rise={DRIVER_EDGE:g} t_fall={DRIVER_EDGE:g}",
        f".model enable dac_bridge out_low={vdd} out_high=0 out_undef={vdd / 2:g} input_load=1f "
        f"t_rise={DRIVER_EDGE:g} t_fall={DRIVER_EDGE:g}",
        "* bias nodes start at their operating point",
        *([f".ic {bias}"] if bias else []),
        # device bypass only where the oscillator is behavioural: it freezes a device whose
        # terminals move less than the tolerances, so a transistor tank could not grow from its kick
        ".options method=trap klu" + ("" if whole else " bypass=1"),
        ".control",
        # ngspice drops trtol from 7 to 1 for the whole circuit once it holds a bridge; the tdc and
        # osc benches that fit this deck run at 7, and so does the loop, at two thirds of the points
        "set xtrtol=7",
        "save " + " ".join(fast + slow),
        f"tran {SLOW_STEP:g} {stop:.6g} 0 {behavioural.WINDOW_MAX_STEP if window else step:.4g}",
        "rusage time",
        "wrdata fast.txt " + " ".join(fast),
        "linearize " + " ".join(slow),
        "wrdata slow.txt " + " ".join(slow),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", len(fast), len(slow)


def start_kicks(prefix, whole):
    """Kicks that start the tanks in quadrature once the tail is on; a simulation needs them
    where a chip has noise. The behavioural oscillator needs none."""
    if not whole:
        return []
    at = FIRST_EDGE + KICK_AT
    second = at + 0.25 * TOSC
    lines = []
    for name, (plus, minus), time in (("i", (f"{prefix}ip", f"{prefix}in"), at),
                                      ("q", (f"{prefix}qp", f"{prefix}qn"), second)):
        lines.append(f"ik{name} {minus} {plus} pwl(0 0 {time:.4g} 0 {time + 20e-12:.4g} {osc.KICK} "
                     f"{time + 60e-12:.4g} {osc.KICK} {time + 80e-12:.4g} 0)")
    return lines


def standby_plan(start, presets=STANDBY_PRESETS, edges=STANDBY_EDGES):
    """Deck edges of the standby exit from the logic's Python copy: the edge after which the
    enables rise (wake), the first edge of the loop after the wake wait (first) and the number of
    edges before the loop's cycles (lead); the request is high over the presets and edges more.
    The copy starts from the reset, RESET_EDGES deck edges in."""
    settings = control.Settings(**{name: int(value) for name, value in logic_presets(start).items()})
    logic = control.Control()
    logic.cycle((0, 0), settings, rst_n=False)
    while logic.state.hold[0]:
        logic.cycle((0, 0), settings)
    wake = first = None
    for edge in range(presets + edges + 2 * 256):
        out = logic.cycle((0, 0), settings, preset_load=edge < presets, **standby_bus(edge, presets, edges))
        if wake is None and edge >= presets + edges and out.en_core:
            wake = edge + RESET_EDGES
        if wake is not None and logic.state.seq == control.LOOP:
            first = edge + 1 + RESET_EDGES
            break
    if wake is None or first is None:
        raise LoopError("the logic's copy never leaves standby for its loop")
    return {"presets": presets, "edges": edges, "wake": wake, "first": first, "lead": first + 1}


def standby_bus(edge, presets, edges):
    """The register bus at a deck edge: cosim_top writes the mode, standby while its request is high."""
    return {"reg_we": True, "reg_addr": 0, "reg_wdata": 2 if edge < presets + edges else 0}


def standby_lines(corner, plan, prefix):
    """The standby request, high until mid-cycle after the plan's last standby edge, and a kick of the
    tank's thermal level into the I tank once the enables are up; the tanks rest before it."""
    vdd = corner["vdd"]
    fall = FIRST_EDGE + (RESET_EDGES + plan["presets"] + plan["edges"] - 0.5) / FREF
    reset = (f"vreset resetn 0 pwl(0 {vdd} {RESET_AT:g} {vdd} {RESET_AT + 20e-12:g} 0 "
             f"{RESET_AT + RESET_WIDTH:g} 0 {RESET_AT + RESET_WIDTH + 20e-12:g} {vdd})")
    kick = FIRST_EDGE + plan["wake"] / FREF + logic_delay(corner) + STANDBY_KICK
    kick_lines = osc.restart_kick(corner, kick, f"{prefix}ip", f"{prefix}in")
    return ["* reset pulse, standby request, then the standby exit's kick", reset,
            f"vrequest request 0 pwl(0 {vdd} {fall:g} {vdd} {fall + 20e-12:g} 0)", *kick_lines]


# runs

def probe_deck(corner, levels, stop):
    lines = osc.deck(corner, levels, True, stop, ["v(ip)", "v(in)"])
    return "\n".join(lines + ["let vi = v(ip)-v(in)", "wrdata probe.txt vi", ".endc", ".end"]) + "\n"


def probe(corner, codes, name):
    """Frequency and single-ended amplitude at each (coarse, fine) of codes, from one oscillator run
    whose codes step in turn."""
    levels, windows, now = [], [], osc.START
    for coarse, fine in codes:
        levels.append((now, coarse, fine))
        windows.append((now + SETTLE, now + SETTLE + WINDOW))
        now += SETTLE + WINDOW
    levels = [(0.0, *codes[0])] + levels
    spice.run(probe_deck(corner, levels, now), corner["folder"], name)
    data = spice.read_wrdata(corner["folder"] / "probe.txt", ["vi"])
    table = osc.increasing(np.column_stack([data["time"], data["vi"]]))
    found = {}
    for code, (begin, end) in zip(codes, windows):
        time, value = osc.window(table[:, 0], table[:, 1], begin, end)
        found[code] = (waves.frequency(time, value, 0.0, skip=0.0), np.ptp(value) / 4)
    return found


def choose_band(found, target=FOSC):
    """Band whose fine code for the target lies nearest mid-scale, the code, and K_v (Hz a code).

    found holds frequencies at fine 16 and 48 of each coarse code measured; frequency falls as codes rise.
    """
    best = None
    for coarse in sorted({code for code, _ in found}):
        if (coarse, 16) not in found or (coarse, 48) not in found:
            continue
        kv = (found[(coarse, 16)] - found[(coarse, 48)]) / 32
        if kv <= 0:
            raise LoopError(f"fine code does not lower the frequency at coarse {coarse}")
        fine = 16 + (found[(coarse, 16)] - target) / kv
        if best is None or abs(fine - 32) < abs(best[1] - 32):
            best = (coarse, fine, kv)
    if best is None:
        raise LoopError("no coarse code was measured at fine 16 and 48")
    coarse, fine, kv = best
    if not 0 <= fine <= 63:
        raise LoopError(f"3.2 GHz needs fine code {fine:.1f} at the best coarse code {coarse}")
    return coarse, int(round(fine)), kv


def band_step(found):
    """Mean frequency step from one coarse code to the next at fine 16 and 48 (positive)."""
    steps = [found[(coarse, fine)] - found[(coarse + 1, fine)]
             for coarse, fine in found if (coarse + 1, fine) in found]
    if not steps or min(steps) <= 0:
        raise LoopError("coarse codes next to each other were not measured, or do not lower the frequency")
    return float(np.mean(steps))


def find_start(corner):
    first = probe(corner, [(code, 32) for code in PROBE_CODES], "loop_probe_coarse")
    codes = np.array(PROBE_CODES, float)
    frequencies = np.array([first[(code, 32)][0] for code in PROBE_CODES])
    guess = int(np.clip(np.round(np.interp(-FOSC, -frequencies, codes)), 1, 30))
    second = probe(corner, [(coarse, fine) for coarse in (guess - 1, guess, guess + 1) for fine in (16, 48)],
                   "loop_probe_fine")
    frequency = {code: value[0] for code, value in second.items()}
    coarse, fine, kv = choose_band(frequency)
    middle = (frequency[(coarse, 16)] + frequency[(coarse, 48)]) / 2
    amplitude = (second[(coarse, 16)][1] + second[(coarse, 48)][1]) / 2
    return Start(coarse=coarse, fine=fine, kv=kv, band_step=band_step(frequency),
                 frequency=middle - kv * (fine - 32), amplitude=amplitude)


def tdc_samples(data, edges, vdd):
    """Quadrant and vernier bits read TDC_READ after each reference edge, from the slow record."""
    missing = [node for node in TDC_NODES if node not in data]
    if missing:
        raise LoopError(f"the slow record lacks {', '.join(missing)}")
    if edges.size and edges[-1] + TDC_READ > data["time"][-1]:
        raise LoopError("the record ends before the last TDC read")
    bits = {node: np.interp(edges + TDC_READ, data["time"], data[node]) > vdd / 2 for node in TDC_NODES}
    return [([bits[node][k] for node in ("q3", "q2", "q1", "q0")],
             [bits[f"v{index}"][k] for index in range(VERN_N)]) for k in range(edges.size)]


def dither_codes(data, edges, vdd):
    """The dither code in force at each reference edge, read DITHER_READ before it from the slow record."""
    missing = [node for node in DITHER_NODES if node not in data]
    if missing:
        raise LoopError(f"the slow record lacks {', '.join(missing)}")
    instants = np.asarray(edges, float) - DITHER_READ
    if instants.size and (instants[0] < data["time"][0] or instants[-1] > data["time"][-1]):
        raise LoopError("a dither read falls outside the record")
    return sum((np.interp(instants, data["time"], data[node]) > vdd / 2).astype(int) << int(node[-1])
               for node in DITHER_NODES)


def run_loop(corner, start, cycles, presets, whole, name, window=None, standby=None):
    """One closed-loop run; returns per-cycle phase errors (s), TDC reads and phases (codes), fine
    codes, the oscillator's frequency in each reference cycle up to the last preset edge (Hz) and
    CPU (s). A standby exit counts its cycles from the loop's first edge after the wake."""
    deck, _, _ = loop_deck(corner, start, cycles, presets, whole, window, standby)
    if standby:
        presets = standby["lead"]
    folder = corner["folder"]
    deck = deck.replace("fast.txt", f"{name}_fast.txt").replace("slow.txt", f"{name}_slow.txt")
    log = spice.run(deck, folder, name)
    data = spice.read_wrdata(folder / f"{name}_fast.txt", ["ref", "ip", "in", "div_out"])
    slow = spice.read_wrdata(folder / f"{name}_slow.txt", TDC_NODES + FINE_NODES + DITHER_NODES)
    time = data["time"]
    keep = np.concatenate([[True], np.diff(time) > 0])
    time = time[keep]
    all_edges = waves.crossings(time, data["ref"][keep], corner["vdd"] / 2, "rise")
    edges = all_edges[presets - 1:presets + cycles]
    if edges.size < cycles + 1:
        raise LoopError(f"{name}: {edges.size} reference edges from the last preset edge, {cycles + 1} expected")
    crossings = waves.crossings(time, data["ip"][keep] - data["in"][keep], 0.0, "rise")
    errors = lockerror.unwrap(lockerror.cycle_errors(edges, crossings), TOSC) if cycles else np.zeros(0)
    fine = sum((np.interp(edges + 5e-9, slow["time"], slow[f"f{bit}"]) > corner["vdd"] / 2) * 2 ** bit
               for bit in range(6))
    samples = tdc_samples(slow, edges, corner["vdd"])
    phases = np.array([decoded_phase(quad, vern, start.nq_logic, 0.0) for quad, vern in samples])
    dither = dither_codes(slow, edges, corner["vdd"])
    divider = waves.crossings(time, data["div_out"][keep], corner["vdd"] / 2, "rise")
    counts = divider_counts(crossings, divider[divider >= edges[0]]) if cycles else np.zeros(0)
    return {"errors": errors, "phases": phases, "samples": samples, "dither": dither, "fine": fine, "counts": counts,
            "edges": edges, "frequencies": cycle_frequencies(crossings, all_edges[:presets]),
            "all_samples": tdc_samples(slow, all_edges[:presets + cycles], corner["vdd"]),
            "cpu": spice.cpu_seconds(log)}


def cycle_frequencies(crossings, edges):
    """The oscillator's mean frequency between each pair of neighbouring reference edges (Hz), from
    its first and last rising crossing there; nan where it crossed fewer than twice."""
    crossings, edges = np.asarray(crossings, float), np.asarray(edges, float)
    if edges.ndim != 1 or np.any(np.diff(edges) <= 0) or np.any(np.diff(crossings) <= 0):
        raise LoopError("edges and crossings must be increasing lists")
    result = np.full(max(edges.size - 1, 0), np.nan)
    for k in range(edges.size - 1):
        inside = crossings[(crossings >= edges[k]) & (crossings < edges[k + 1])]
        if inside.size >= 2:
            result[k] = (inside.size - 1) / (inside[-1] - inside[0])
    return result


def whole_deck_code(start, frequencies, cycles=FREQUENCY_CYCLES):
    """The fractional fine code at which the whole deck runs at FOSC, from its frequencies in the last
    reference cycles of a run at start.fine; a higher code lowers the frequency by start.kv a code."""
    last = np.asarray(frequencies, float)[-cycles:]
    if last.size < cycles or not np.all(np.isfinite(last)):
        raise LoopError(f"the whole deck's frequency is not known over its last {cycles} preset cycles")
    code = start.fine + (float(np.mean(last)) - FOSC) / start.kv
    if not 0 <= code <= 63:
        raise LoopError(f"the whole deck needs fine code {code:.1f} for {FOSC / 1e9:g} GHz")
    return code


def moved_phase(phase, start, fine, elapsed):
    """The TDC's phase (codes) at the last preset edge after the preset fine code moves from
    start.fine to fine: the oscillator then runs start.kv a code slower for elapsed seconds, and its
    edges come later, which reads as an earlier phase of the reference."""
    shift_cycles = -start.kv * (fine - start.fine) * elapsed
    return phase + 4 * start.nq * shift_cycles


def logic_errors(phases, start, dither=None):
    """The logic's phase error a cycle, in seconds, wrapped into half a cycle around the set point.

    It is positive when the oscillator is ahead, so it is minus the error in the delay to I's edge.
    Each cycle's dither code, where given, is taken off at the preset g_d; the logic's LMS moves its
    own g_d by 1/128 code a step from there.
    """
    cycle = 4 * start.nq_logic
    phases = np.asarray(phases, float)
    dither = np.zeros(phases.shape) if dither is None else np.asarray(dither, float)
    if dither.shape != phases.shape:
        raise LoopError("phases and dither codes must be equal lists")
    gain = round(start.dither_gain * 2 ** zloop.DITHER_FRACTION_BITS) / 2 ** zloop.DITHER_FRACTION_BITS
    codes = (phases - dither * gain - start.phase_set + cycle / 2) % cycle - cycle / 2
    return codes * TOSC / cycle


def own_errors(phases, delays, start):
    """The logic's own phase error a cycle, in seconds and with the sign of logic_errors(): the
    decoded phase less the dither delay that the logic took off that sample, in sixteenths of a
    code, as its LMS-tracked g_d gave it.

    The preset g_d of logic_errors() leaves seven times the LMS's drift of g_d in the error's mean,
    over a picosecond for each 0.02 code that g_d moves, so the stop rule takes this error.
    """
    phases, delays = np.asarray(phases, float), np.asarray(delays, float)
    if phases.shape != delays.shape or phases.ndim != 1:
        raise LoopError("phases and dither delays must be equal lists")
    if not np.all(np.isfinite(phases)) or not np.all(np.isfinite(delays)):
        raise LoopError("a phase or dither delay is not a number")
    cycle = 4 * start.nq_logic
    codes = (phases - delays / 16 - start.phase_set + cycle / 2) % cycle - cycle / 2
    return codes * TOSC / cycle


def logic_replay(start, samples, presets):
    """The logic's Python copy run on a run's TDC reads from its last preset edge on: the fine code
    after each edge and the dither delay (sixteenths of a code) that the logic takes off each read.

    The copy is bit-exact, so its fine codes must be the run's; the bench checks that before it
    takes the logic's own error from the copy.
    """
    fields = logic_presets(start)
    settings = control.Settings(**{name: int(value) for name, value in fields.items()})
    logic = control.Control()
    logic.cycle((0, 0), settings, rst_n=False)
    while logic.state.hold[0]:
        logic.cycle((0, 0), settings)
    for _ in range(presets - 1):
        logic.cycle((0, 0), settings, preset_load=True)
    fine, delays = [], []
    for index, (quad, vern) in enumerate(samples):
        if len(quad) != 4 or len(vern) != VERN_N:
            raise LoopError(f"a TDC read needs 4 quadrant and {VERN_N} vernier bits")
        delays.append(logic.state.delays[0])
        code = sum(int(bit) << (3 - place) for place, bit in enumerate(quad))
        bits = sum(int(bit) << place for place, bit in enumerate(vern))
        fine.append(logic.cycle((code, bits), settings, preset_load=(index == 0)).fine)
    return np.array(fine), np.array(delays, float)


def logic_own(start, run, presets):
    """The logic's own error at each edge of a run (s), from its copy replayed on the run's reads;
    a copy whose fine codes leave the run's fails."""
    fine, delays = logic_replay(start, run["samples"], presets)
    measured = np.asarray(run["fine"], int)
    if fine.shape != measured.shape:
        raise LoopError(f"{fine.size} replayed fine codes for {measured.size} edges")
    moved = np.nonzero(fine != measured)[0]
    if moved.size:
        k = int(moved[0])
        raise CopyMismatch(f"the logic's copy gives fine code {fine[k]} after edge {k}, the run {measured[k]}")
    return own_errors(run["phases"], delays, start)


def divider_counts(crossings, divider_edges):
    """Oscillator cycles in each divider period."""
    crossings, divider_edges = np.asarray(crossings, float), np.asarray(divider_edges, float)
    if divider_edges.size < 2:
        raise LoopError("fewer than two divider edges")
    return np.diff(np.searchsorted(crossings, divider_edges))


def undithered(run, start):
    """The TDC's phase (codes) at a run's last preset edge, less its dither code at the preset g_d."""
    return float(run["phases"][0] - run["dither"][0] * start.dither_gain)


def whole_presets(corner, start, name):
    """A whole-deck run of the presets alone, the fractional fine code at which it runs at FOSC, that
    code rounded, and the TDC's undithered phase at the last preset edge once the fine code moves there."""
    first = run_loop(corner, start, 0, SHORT_PRESETS, True, name)
    exact = whole_deck_code(start, first["frequencies"])
    fine = int(round(exact))
    elapsed = first["edges"][0] - (FIRST_EDGE + KICK_AT)
    return first, exact, fine, moved_phase(undithered(first, start), start, fine, elapsed)


def whole_lock(corner, start, cycles=None):
    """The whole transistor deck as the chip's standby exit: the retained codes and integrator at
    the probes' fine code, a set point in the middle of quadrant 0, standby, the wake wait and
    cycles of the loop (STANDBY_CYCLES where not given)."""
    start = Start(**{**start.__dict__})
    start.set_quadrant, start.integral_offset = 0, 0.0
    start.set_count = int(round(start.nq - start.seam - 0.5 - 0.5 * start.nq))
    plan = standby_plan(start)
    planned = STANDBY_CYCLES if cycles is None else cycles
    run = run_loop(corner, start, planned, RESET_EDGES + STANDBY_PRESETS, True, "whole", standby=plan)
    run.update(cycles=planned, plan=plan)
    return start, run


def standby_own(start, run, plan):
    """The logic's own error at each loop edge of a standby exit (s), from its copy replayed on every
    TDC read of the run from its first edge; a copy whose fine codes leave the run's fails."""
    settings = control.Settings(**{name: int(value) for name, value in logic_presets(start).items()})
    logic = control.Control()
    logic.cycle((0, 0), settings, rst_n=False)
    while logic.state.hold[0]:
        logic.cycle((0, 0), settings)
    fine, delays = [], []
    for edge, (quad, vern) in enumerate(run["all_samples"][RESET_EDGES:]):
        if edge + RESET_EDGES >= plan["first"]:
            delays.append(logic.state.delays[0])
        code = sum(int(bit) << (3 - place) for place, bit in enumerate(quad))
        bits = sum(int(bit) << place for place, bit in enumerate(vern))
        out = logic.cycle((code, bits), settings, preset_load=edge < plan["presets"],
                          **standby_bus(edge, plan["presets"], plan["edges"]))
        if edge + RESET_EDGES >= plan["first"]:
            fine.append(out.fine)
    fine, measured = np.array(fine), np.asarray(run["fine"], int)[:len(fine)]
    moved = np.nonzero(fine != measured)[0]
    if fine.size != measured.size or moved.size:
        k = int(moved[0]) if moved.size else 0
        raise LoopError(f"the logic's copy gives fine code {fine[k]} at loop edge {k}, the run {measured[k]}")
    return own_errors(run["phases"][:len(delays)], np.array(delays, float), start)


def wake_figures(start, run):
    """The whole deck's frequency over the wake: its last cycle and its drift over the last two, the
    latter in quarters of a fine step, the restart's tolerance."""
    plan = run["plan"]
    wake = np.asarray(run["frequencies"], float)[plan["wake"]:plan["first"]]
    for index, value in enumerate(wake):
        print(f"wake cycle {index:3d}: {value / 1e6:.4f} MHz", file=sys.stderr)
    if wake.size < 3 or not np.all(np.isfinite(wake[-3:])):
        raise LoopError("the whole deck's frequency is not known at the end of its wake")
    drift = (wake[-1] - wake[-3]) / 2
    return {"wake_edges": plan["first"] - plan["wake"], "wake_end_mhz": wake[-1] / 1e6,
            "wake_end_drift_khz": drift / 1e3, "wake_end_drift_quarters": drift / (start.kv / 4)}


def whole_figures(start, run, records):
    """Lock and start figures of the whole deck's standby exit."""
    logic = standby_own(start, run, run["plan"])
    errors = run["errors"][:logic.size]
    records.update(whole_errors=errors, whole_logic=logic, whole_fine=run["fine"], whole_dither=run["dither"],
                   whole_counts=run["counts"], whole_frequencies=run["frequencies"])
    for index, (error, logic_error, code, dither) in enumerate(zip(errors, logic, run["fine"], run["dither"])):
        print(f"whole cycle {index:3d}: {error * 1e12:8.2f} ps  logic {logic_error * 1e12:7.2f} ps  "
              f"fine {int(code):2d}  dither {int(dither):2d}", file=sys.stderr)
    # printed before the stop rule is judged, since a standby exit's short run may not reach it
    print(f"logic_first_error_ps = {logic[0] * 1e12:.6g}")
    print(f"logic_last_error_ps = {logic[-1] * 1e12:.6g}")
    result = lock_figures(errors, logic)
    records.update(whole_relative=result["relative"], settle_cycle=result["settle_cycle"],
                   lock_phase=result["lock_phase"])
    return {
        **lock_summary(result),
        "count_min": int(np.min(run["counts"])),
        "count_max": int(np.max(run["counts"])),
    }


def whole_main(corner, label, cycles):
    """make loop-whole: the TDC calibration and the probes, then the whole deck's standby exit."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(2) as pool:
        calibration_job = pool.submit(tdc.calibrate, corner)
        start = find_start(corner)
        start.bias = bias_point(corner)
        calibration = calibration_job.result()
    start.nq, start.seam, start.step = calibration["nq"], calibration["seam"], calibration["step_ps"] * 1e-12
    start.dither_gain = calibration["delta_codes"]
    whole_start, run = whole_lock(corner, start, cycles)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "preset_coarse": whole_start.coarse,
        "preset_fine": whole_start.fine,
        "kv_mhz": start.kv / 1e6,
        "nq_codes": start.nq,
        "seam_codes": start.seam,
        "tdc_step_ps": start.step * 1e12,
        "dither_gain_codes": start.dither_gain,
        "wake_wait_edges": control.WAKE_RESET,
        "cycles_run": run["cycles"],
        "dither_codes_seen": len(set(int(code) for code in run["dither"])),
        "calibrate_cpu_s": calibration["cpu_s"],
        "whole_cpu_s": run["cpu"],
        "whole_cpu_per_ns": run["cpu"] / (run_length(run["cycles"], run["plan"]["lead"]) * 1e9),
        "loop_cpu_s": cpu_between(before, after),
    }
    records = {"corner": corner["name"], "run": label, "kv": start.kv, "nq": start.nq, "step": start.step,
               "dither_gain": start.dither_gain}
    failures = []
    for part in (wake_figures, lambda start, run: whole_figures(start, run, records)):
        try:
            figures.update(part(whole_start, run))
        except (LoopError, model.ModelError) as error:
            failures.append(f"whole deck: {error}")
    np.savez(corner["folder"] / WHOLE_RECORDS, **records)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if failures:
        raise LoopError("; ".join(failures))
    return 0


def smoke_main(corner, cycles=2):
    """Both loop decks over a preset cycle and cycles more at a mid-band start: they build, and the
    logic's dither code reaches the dither delay's pins."""
    start = Start(coarse=16, fine=32, kv=KV_NOMINAL, nq=12.0, step=TOSC / 48, dither_gain=0.17)
    start.bias = bias_point(corner)
    with ThreadPoolExecutor(2) as pool:
        jobs = {whole: pool.submit(run_loop, corner, start, cycles, SETTLE_PRESETS, whole,
                                   "smoke_whole" if whole else "smoke_settle") for whole in (False, True)}
        runs = {whole: job.result() for whole, job in jobs.items()}
    failures = []
    for whole, run in runs.items():
        name = "whole" if whole else "settle"
        slow = spice.read_wrdata(corner["folder"] / f"smoke_{name}_slow.txt", TDC_NODES + FINE_NODES + DITHER_NODES)
        codes = sum((slow[node] > corner["vdd"] / 2).astype(int) << int(node[-1]) for node in DITHER_NODES)
        moves = slow["time"][1:][np.diff(codes) != 0]
        print(f"{name}_dither_codes_at_edges = {' '.join(str(int(code)) for code in run['dither'])}")
        print(f"{name}_dither_moves_ns = {' '.join(f'{time * 1e9:.2f}' for time in moves)}")
        print(f"{name}_dither_codes = {' '.join(str(int(code)) for code in codes[1:][np.diff(codes) != 0])}")
        print(f"{name}_cpu_s = {run['cpu']:.6g}")
        if np.unique(codes[codes > 0]).size < 2:
            failures.append(f"{name}: the dither delay's pins did not follow the logic's code after the presets")
    if failures:
        raise LoopError("; ".join(failures))
    return 0


def settling(corner, start):
    """The settling run, after a run of its presets whose phase at the last preset edge sets the
    set point and the integrator preset."""
    start = Start(**{**start.__dict__})
    first = run_loop(corner, start, 0, SETTLE_PRESETS, False, "settle_presets")
    phase = undithered(first, start)
    least = SETTLE_START / (TOSC / (4 * start.nq))
    start.set_quadrant, start.set_count, distance = start_set_point(phase - start.seam, start.nq, start.seam, least)
    start_error = -logic_errors([phase], start)[0]
    start.integral_offset, expected = settle_plan(start, behavioural_code(start), start_error)
    cycles = min(SETTLE_CYCLES, expected + SETTLE_MARGIN)
    run = run_loop(corner, start, cycles, SETTLE_PRESETS, False, "settle")
    run["presets_cpu"] = first["cpu"]
    run["cycles"] = cycles
    return start, distance, expected, run


def short(corner, start):
    """Ten cycles on transistors alone, started SHORT_START from lock at the code where the whole
    deck runs at FOSC.

    The behavioural fit's code leaves the whole deck's oscillator a few MHz off, which moves the
    phase by tens of ps in ten cycles, so a first run of the presets at that code measures the
    frequency; the fine code and the integrator are then preset to the code that puts it on FOSC,
    and the phase at the last preset edge moves by the frequency step over the time since the kicks.
    """
    start = Start(**{**start.__dict__})
    first, exact, fine, phase = whole_presets(corner, start, "short_presets")
    start.fine, start.integral_offset = fine, exact - fine
    start.set_quadrant, start.set_count = near_set_point(phase - start.seam, start.nq, start.seam,
                                                         SHORT_START / start.step)
    run = run_loop(corner, start, SHORT_CYCLES, SHORT_PRESETS, True, "short")
    run["probe_frequencies"] = first["frequencies"]
    run["presets_cpu"] = first["cpu"]
    run["whole_code"] = exact
    return start, run


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--whole", action="store_true", help="the whole transistor deck to the stop rule")
    parser.add_argument("--cycles", type=int, help="cycles of the whole deck in place of the model's plan")
    parser.add_argument("--smoke", action="store_true", help="both loop decks over a few cycles")
    arguments = parser.parse_args()
    corner = spice.corner()
    if not LIBRARY.exists():
        raise LoopError(f"{LIBRARY} is missing; make cosim builds it")
    # the commit is taken before the runs, so that one made while they run does not name them
    if arguments.smoke:
        return smoke_main(corner)
    if arguments.whole:
        return whole_main(corner, run_label(corner, "loop-whole"), arguments.cycles)
    label = run_label(corner)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    began = time.monotonic()
    # the calibration's pieces beside the probes, then the settling run beside the whole deck's runs.
    # ngspice's time points depend on a deck's first edge and stop time, so a read on a code boundary
    # can resolve otherwise in a piece than in one whole ramp
    with ThreadPoolExecutor(2) as pool:
        calibration_job = pool.submit(tdc.calibrate, corner, True, tdc.CALIBRATION_PIECES)
        start = find_start(corner)
        start.bias = bias_point(corner)
        calibration = calibration_job.result()
    first_stage = time.monotonic() - began
    probe_cpu = sum(spice.cpu_seconds((corner["folder"] / f"{name}.log").read_text())
                    for name in ("loop_probe_coarse", "loop_probe_fine", "loop_bias"))
    start.nq, start.seam, start.step = calibration["nq"], calibration["seam"], calibration["step_ps"] * 1e-12
    start.dither_gain = calibration["delta_codes"]
    with ThreadPoolExecutor(2) as pool:
        settle_job = pool.submit(settling, corner, start)
        short_job = pool.submit(short, corner, start)
        settle_start, distance, expected, settle_run = settle_job.result()
        settle_stage = time.monotonic() - began - first_stage
        short_start, short_run = short_job.result()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - began

    figures = {
        "preset_coarse": start.coarse,
        "preset_fine": start.fine,
        "kv_mhz": start.kv / 1e6,
        "nq_codes": start.nq,
        "seam_codes": start.seam,
        "tdc_step_ps": start.step * 1e12,
        "dither_gain_codes": start.dither_gain,
        "calibrate_cpu_s": calibration["cpu_s"],
        "calibrate_wall_s": calibration["wall_s"],
        "first_stage_wall_s": first_stage,
        "settle_stage_wall_s": settle_stage,
        "loop_wall_s": wall,
        "probes_cpu_s": probe_cpu,
        "settle_cpu_s": settle_run["cpu"],
        "settle_presets_cpu_s": settle_run["presets_cpu"],
        "settle_cpu_per_ns": settle_run["cpu"] / (run_length(settle_run["cycles"], SETTLE_PRESETS) * 1e9),
        "settle_cycles_run": settle_run["cycles"],
        "set_distance_codes": distance,
        "integral_offset_codes": settle_start.integral_offset,
        "model_stop_cycle": expected,
        "loop_cpu_s": cpu_between(before, after),
    }
    records = {"corner": corner["name"], "run": label, "settle_errors": settle_run["errors"],
               "settle_fine": settle_run["fine"], "short_errors": short_run["errors"],
               "short_phases": short_run["phases"], "short_fine": short_run["fine"],
               "short_frequencies": short_run["frequencies"], "short_probe_frequencies": short_run["probe_frequencies"],
               "short_whole_code": short_run["whole_code"], "kv": start.kv, "nq": start.nq, "step": start.step,
               "dither_gain": start.dither_gain}
    # a missed stop rule or a figure that a run cannot give is a result; a copy off the run's codes is not
    failures, notes = [], []
    try:
        figures.update(settle_figures(settle_start, settle_run, records))
    except CopyMismatch as error:
        failures.append(f"settling run: {error}")
    except (LoopError, model.ModelError) as error:
        notes.append(f"settling run: {error}")
    try:
        figures.update(short_figures(short_start, short_run))
        records.update(short_relative=short_run["relative"], short_model=short_run["model"],
                       short_plain_model=short_run["plain_model"], short_excess=short_run["excess"])
    except (LoopError, model.ModelError) as error:
        notes.append(f"short run: {error}")
    if "settle_model_gap_pct" in figures and "short_model_gap_pct" in figures:
        # the worse of the two runs against the model: the whole deck's ten cycles and the settling run
        figures["model_error_pct"] = max(figures["short_model_gap_pct"], figures["settle_model_gap_pct"])
    if figures.get("stop_rule_met") == 0:
        notes.append(f"settling run: the stop rule was not met within {settle_run['cycles']} cycles, so the lock "
                     f"figures are those of its last {HOLD} cycles and the start is taken against the set point")
    np.savez(corner["folder"] / RECORDS, **records)
    for note in notes:
        print(f"loop bench: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if failures:
        raise LoopError("; ".join(failures))
    return 0


def settle_figures(start, run, records):
    """Lock, start and model figures of the settling run, whether or not it met the stop rule; its
    per-cycle records go into records."""
    preset = logic_errors(run["phases"], start, run["dither"])
    records["settle_logic_preset"] = preset
    logic = np.full(preset.shape, np.nan)
    try:
        logic = logic_own(start, run, SETTLE_PRESETS)
        records["settle_logic"] = logic
        result = lock_figures(run["errors"], logic)
    finally:
        for index, (error, logic_error, fixed, code) in enumerate(zip(run["errors"], logic, preset, run["fine"])):
            print(f"settling cycle {index:3d}: {error * 1e12:8.2f} ps  logic {logic_error * 1e12:7.2f} ps  "
                  f"at the preset g_d {fixed * 1e12:7.2f} ps  fine {int(code):2d}", file=sys.stderr)
    end = result["settle_cycle"] + HOLD
    against = "lock" if result["met"] else "the set point (stop rule missed)"
    figures = {
        **lock_summary(result),
        "fine_hold_min": float(np.min(run["fine"][result["settle_cycle"]:][:HOLD])),
        "fine_hold_max": float(np.max(run["fine"][result["settle_cycle"]:][:HOLD])),
    }
    try:
        predicted = model_errors(start, behavioural_code(start), result["relative"][0], end - 1, SETTLE_PRESETS)
        figures["settle_model_gap_pct"] = 100 * model_gap(result["relative"][:end], predicted)
    except (LoopError, model.ModelError) as error:
        print(f"settling run: no model gap: {error}", file=sys.stderr)
        predicted = np.full(end, np.nan)
    for index, (error, trajectory) in enumerate(zip(result["relative"][:end], predicted)):
        print(f"settling cycle {index:3d} against {against}: {error * 1e12:8.2f} ps  model {trajectory * 1e12:8.2f} ps",
              file=sys.stderr)
    if result["met"]:
        records.update(settle_relative=result["relative"], settle_model=predicted, settle_cycle=result["settle_cycle"],
                       lock_phase=result["lock_phase"])
    else:
        # the plot draws a missed run against its last cycles from settle_errors
        records.update(settle_set_relative=result["relative"], settle_set_model=predicted)
    return figures


def short_relative(errors, logic):
    """A short run's errors against its lock phase, which is where the logic's error reads zero:
    the circular mean over the run of each cycle's error plus the logic's error."""
    errors, logic = np.asarray(errors, float), np.asarray(logic, float)
    if errors.shape != logic.shape or errors.size == 0:
        raise LoopError("phase and logic errors must be equal, non-empty lists")
    lock = TOSC / (2 * np.pi) * np.angle(np.mean(np.exp(2j * np.pi * (errors + logic) / TOSC)))
    return (errors - lock + TOSC / 2) % TOSC - TOSC / 2


def behavioural_code(start):
    """The fractional fine code at which the settling run's fitted oscillator runs at FOSC."""
    return start.fine + (start.frequency - FOSC) / start.kv


def model_errors(start, code, start_error, cycles, presets, excess=None, own=False):
    """The phase-domain model's error at each edge from the last preset edge on (s), for a run at
    this start whose oscillator sits on FOSC at the fractional fine code code, and whose error at the
    last preset edge is start_error; excess is the oscillator's frequency over the model's at the
    same code in each reference cycle from that edge (Hz), zero where not given. With own set, the
    logic's own error at each edge (s) comes with it, as own_errors() gives it for a run.

    The model holds the run's K_v, band step, vernier step and seam, its presets and gains, the
    dither delay that the run's TDC calibration measured and the same g_d as the logic's preset, and
    the bit-exact logic. Its own set point and lock phase stand for the run's, since only the error
    against lock is compared.
    """
    c = 2 * start.kv / FOSC ** 3
    b = 2 * start.band_step / FOSC ** 3
    a = FOSC ** -2 - b * start.coarse - c * code
    parameters = model.Parameters(name="loop", tank=(a, b, c), step=start.step, offset=-start.seam,
                                  delta=start.dither_gain * start.step, kv_logic=start.kv)
    settings = model.settings(parameters, start.coarse, start.fine, start.fine + start.integral_offset,
                              dither_gain=start.dither_gain)
    lock = model.lock_phase(parameters, gain_codes=start.dither_gain)
    run = model.Loop(parameters, settings, 0.0)
    run.edge(reset=True)
    for _ in range(max(presets, 4) - 1):
        run.edge(preset=True)
        run.advance()
    run.phase = lock - start_error / TOSC
    excess = np.zeros(cycles + 1) if excess is None else np.asarray(excess, float)
    if excess.size < cycles or not np.all(np.isfinite(excess)):
        raise LoopError(f"{excess.size} frequency excesses for {cycles} cycles")
    errors, phases, delays = (np.empty(cycles + 1) for _ in range(3))
    for k in range(cycles + 1):
        errors[k] = (lock - run.phase) * TOSC
        if own:
            quad, vern = run.sample(0.0)
            quarter = control.decode(quad)[0]
            phases[k] = (quarter + 1) * parameters.nq_logic - control.bisect(control.clean_code(vern))
            delays[k] = run.logic.state.delays[0]
        run.edge(preset=(k == 0))
        run.advance(excess[k] / FREF if k < excess.size else 0.0)
    if not own:
        return errors
    held = Start(**{**start.__dict__, "nq": parameters.nq_logic, "set_quadrant": settings.set_quadrant,
                    "set_count": settings.set_count})
    return errors, own_errors(phases, delays, held)


def drift_excess(frequencies, start, code, cycles):
    """The whole deck's frequency over the model's at the preset code in each of cycles reference
    cycles after the last preset edge (Hz), extrapolated from its frequencies in the preset cycles
    before that edge.

    The whole deck's oscillator can still drift after its presets while its amplitude and gate bias
    settle from the kicks. The last rise from one preset cycle to the next is carried on, shrinking
    by the mean ratio of the last two rises (at most DRIFT_RATIO), so the model meets the same drift;
    nothing after the last preset edge enters it.
    """
    frequencies = np.asarray(frequencies, float)[-3:]
    if frequencies.size < 3 or not np.all(np.isfinite(frequencies)):
        raise LoopError("the drift needs the frequencies of the last three preset cycles")
    rises = np.diff(frequencies)
    ratio = float(np.clip(rises[1] / rises[0], 0.0, DRIFT_RATIO)) if rises[0] != 0 else 0.0
    steps = rises[1] * ratio ** np.arange(1, cycles + 1)
    model_frequency = FOSC - start.kv * (start.fine - code)
    return frequencies[-1] + np.cumsum(steps) - model_frequency


def model_gap(relative, predicted):
    """Largest gap between a run's error and the model's, as a share of the run's first error."""
    relative, predicted = np.asarray(relative, float), np.asarray(predicted, float)
    if relative.shape != predicted.shape or relative.size < 2 or not np.all(np.isfinite(relative)):
        raise LoopError("the run and the model need equal lists of finite errors")
    if abs(relative[0]) < LOCK_LIMIT:
        raise LoopError("the run starts too near lock to compare its step response")
    return float(np.max(np.abs(relative - predicted)) / abs(relative[0]))


def run_label(corner, target="loop"):
    """The run's name for its records: the make target and the commit it ran at."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return f"make {target} CORNER={corner['name']}, outside git"
    return f"make {target} CORNER={corner['name']} at {commit}{' with local changes' if changed else ''}"


def short_figures(start, run):
    """Figures of the ten transistor cycles: the divider's count and the phase against the model's
    trajectory from the same start."""
    errors = run["errors"]
    logic = logic_errors(run["phases"], start, run["dither"])
    relative = short_relative(errors, logic)
    plain = model_errors(start, run["whole_code"], relative[0], errors.size - 1, SHORT_PRESETS)
    excess = drift_excess(run["frequencies"], start, run["whole_code"], errors.size)
    predicted = model_errors(start, run["whole_code"], relative[0], errors.size - 1, SHORT_PRESETS, excess)
    run["relative"], run["model"], run["plain_model"], run["excess"] = relative, predicted, plain, excess
    for index, (error, trajectory, code) in enumerate(zip(relative, predicted, run["fine"])):
        print(f"short cycle {index:3d}: {error * 1e12:8.2f} ps  model {trajectory * 1e12:8.2f} ps  "
              f"logic {logic[index] * 1e12:7.2f} ps  fine {int(code):2d}", file=sys.stderr)
    return {
        "short_start_ps": relative[0] * 1e12,
        "short_end_ps": relative[-1] * 1e12,
        "short_model_end_ps": predicted[-1] * 1e12,
        "short_model_gap_pct": 100 * model_gap(relative, predicted),
        "short_plain_model_gap_pct": 100 * model_gap(relative, plain),
        "short_drift_mhz": float(excess[-1]) / 1e6,
        "short_count_min": int(np.min(run["counts"])),
        "short_count_max": int(np.max(run["counts"])),
        "short_cpu_s": run["cpu"],
        "short_presets_cpu_s": run["presets_cpu"],
        "short_cpu_per_ns": run["cpu"] / (run_length(SHORT_CYCLES, SHORT_PRESETS) * 1e9),
        "short_whole_code": run["whole_code"],
        "short_presets_frequency_mhz": float(np.mean(run["probe_frequencies"][-FREQUENCY_CYCLES:])) / 1e6,
        "short_frequency_mhz": float(np.mean(run["frequencies"][-FREQUENCY_CYCLES:])) / 1e6,
    }


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LoopError, spice.SimulationError, waves.WaveformError, lockerror.LockError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
