import argparse
import os
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bamquad import behavioural, lockerror, osc, spice, waves, zloop

ROOT = Path(__file__).resolve().parent.parent
LEVELS = [ROOT / "spice" / name for name in ("qvco.spice", "lanes.spice", "divider.spice", "tdc.spice", "bamquad.spice")]
LIBRARY = ROOT / "build" / "cosim" / "cosim_top.so"

FREF = 100e6
FOSC = 3.2e9
TOSC = 1 / FOSC
VERN_N = 24
HOLD = 30
ALPHA = 24.5
RHO = 0.25

# band search stand-in: frequencies at a few codes, each measured over WINDOW after SETTLE
SETTLE = 4e-9
WINDOW = 3e-9
PROBE_CODES = (0, 16, 31)

# start-up: presets are held this many reference cycles while bias and oscillator settle
PRESET_CYCLES = 4
FIRST_EDGE = 0.3e-9
REF_EDGE = 200e-12
BRIDGE_DELAY = 1e-12
LOGIC_DELAY = 100e-12
DRIVER_EDGE = 50e-12
STEPS_PER_CYCLE = 50

CODE_NODES = "c4 c3 c2 c1 c0 f5 f4 f3 f2 f1 f0 t3 t2 t1 t0".split()
ENABLE_NODES = "en_bias en_core en_lane en_tdc en_div".split()
TDC_NODES = ["q3", "q2", "q1", "q0"] + [f"v{index}" for index in reversed(range(VERN_N))]


class LoopError(RuntimeError):
    pass


@dataclass
class Start:
    coarse: int
    fine: int
    kv: float
    nq: float = 7.8125
    seam: float = 0.0
    tail: int = osc.TAIL_CODE
    phase_set: float = 0.0
    bias: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)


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


def set_point(phase_codes, nq, seam):
    """Set point on the mid-quadrant vernier boundary furthest from the start phase (codes).

    Four set points lie a quadrant apart, so the furthest is at least 3/8 of a cycle away.
    """
    cycle = 4 * nq
    best = None
    for quarter in range(4):
        top = (quarter + 1) * nq - seam
        count = int(round(top - 0.5 - (quarter + 0.5) * nq))
        point = top - count - 0.5
        distance = abs((phase_codes - point + cycle / 2) % cycle - cycle / 2)
        if best is None or distance > best[1]:
            best = (point, distance)
    return best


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
    log = spice.run("\n".join(lines) + "\n", corner["folder"], "loop_bias", minutes=5)
    values = spice.measures(log, [f"v({name})" for name in names])
    return {node: values[f"v({name})"] for node, name in zip(BIAS_NODES, names)}


def logic_presets(start):
    nq16 = int(round(start.nq * 16))
    gain_p, gain_i = zloop.fixed_gains(ALPHA * 0.38e6 / start.kv, RHO * 0.38e6 / start.kv, nq16 / 16)
    return {
        "preset_coarse": behavioural.fixed(start.coarse, 5, 0),
        "preset_fine": behavioural.fixed(start.fine, 6, 0),
        "preset_integral": behavioural.fixed(start.fine, 10),
        "preset_tail": behavioural.fixed(start.tail, 4, 0),
        "cal_nq": behavioural.fixed(nq16 / 16, 8),
        "cal_seam": behavioural.fixed(start.seam, 8, signed=True),
        "phase_set": behavioural.fixed(start.phase_set, 10),
        "gain_p": gain_p,
        "gain_i": gain_i,
    }


def loop_deck(corner, start, cycles, record):
    vdd = corner["vdd"]
    period = 1 / FREF
    inputs = behavioural.vector_nodes(
        INPUTS,
        {"clk_ref": "dclk", "rst_n": "drst", "preset_load": "dpreset", "div_out": "ddiv",
         "tdc_quad": "dq", "tdc_vern": "dv"},
        logic_presets(start), ("dlo", "dhi"), lambda port, bit: "dlo")
    outputs = behavioural.vector_nodes(
        behavioural.OUTPUTS,
        {"coarse": "dc", "fine": "df", "tail": "dt", "en_bias": "den_bias", "en_core": "den_core",
         "en_lane": "den_lane", "en_tdc": "den_tdc", "en_div": "den_div", "lock": "dlock", "status": "dst"},
        {}, ("dlo", "dhi"), lambda port, bit: f"dnc{bit}")
    preset_end = FIRST_EDGE + (PRESET_CYCLES - 0.5) * period
    stop = FIRST_EDGE + (PRESET_CYCLES + cycles) * period + 2 * TOSC
    step = TOSC / STEPS_PER_CYCLE
    chip = " ".join(["ref_in", "ref"] + CODE_NODES + ENABLE_NODES + ["div_out"] + TDC_NODES
                    + ["cki", "ckib", "ckq", "ckqb", "vdd", "0"])
    digital_codes = " ".join(f"d{name}" for name in CODE_NODES + ENABLE_NODES)
    analog_codes = " ".join(CODE_NODES + ENABLE_NODES)
    lines = [
        f"* bamquad closed loop, {corner['name']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        *(f".include {level}" for level in LEVELS),
        f"vdd vdd 0 {vdd}",
        "* reference from a 50 ohm source with slow edges",
        f"vref refsource 0 pulse(0 {vdd} {FIRST_EDGE - REF_EDGE / 2:g} {REF_EDGE:g} {REF_EDGE:g} "
        f"{period / 2 - REF_EDGE:g} {period:g})",
        "rref refsource ref_in 50",
        f"xchip {chip} bamquad",
        "* reset released before the first edge; presets held while bias and oscillator start",
        f"vreset reset 0 pwl(0 0 {FIRST_EDGE / 2:g} 0 {FIRST_EDGE / 2 + 20e-12:g} {vdd})",
        f"vpreset preset 0 pwl(0 {vdd} {preset_end:g} {vdd} {preset_end + 20e-12:g} 0)",
        f"vhigh high 0 {vdd}",
        "vlow low 0 0",
        *start_kicks(),
        "* bridges",
        "aclock [ref div_out reset preset high low] [dclk ddiv drst dpreset dhi dlo] sense",
        f"atdc [{' '.join(TDC_NODES)}] [dq3 dq2 dq1 dq0 {' '.join(f'dv{i}' for i in reversed(range(VERN_N)))}] sense",
        f"alogic [{' '.join(inputs)}] [{' '.join(outputs)}] logic",
        f"adrive [{digital_codes}] [{analog_codes}] drive",
        f".model sense adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay={BRIDGE_DELAY:g} "
        f"fall_delay={BRIDGE_DELAY:g}",
        f'.model logic d_cosim simulation="{LIBRARY}" delay={LOGIC_DELAY:g}',
        f".model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2:g} input_load=1f "
        f"t_rise={DRIVER_EDGE:g} t_fall={DRIVER_EDGE:g}",
        "* bias nodes preset to their operating point, since the logic enables the bias only at its first edge",
        *([".ic " + " ".join(f"v(xchip.{node})={value:.4f}" for node, value in start.bias.items())] if start.bias else []),
        ".options method=trap",
        ".control",
        "save " + " ".join(record),
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        f"wrdata loop.txt {' '.join(record)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def start_kicks():
    """Kicks that start the tanks in quadrature once the tail is on; a simulation needs them
    where a chip has noise."""
    at = FIRST_EDGE + 2e-9
    second = at + 0.25 * TOSC
    lines = []
    for name, (plus, minus), time in (("i", ("xchip.ip", "xchip.in"), at), ("q", ("xchip.qp", "xchip.qn"), second)):
        lines.append(f"ik{name} {minus} {plus} pwl(0 0 {time:.4g} 0 {time + 20e-12:.4g} {osc.KICK} "
                     f"{time + 60e-12:.4g} {osc.KICK} {time + 80e-12:.4g} 0)")
    return lines


# runs

def probe_deck(corner, levels, stop):
    lines = osc.deck(corner, levels, True, stop, ["v(ip)", "v(in)"])
    return "\n".join(lines + ["let vi = v(ip)-v(in)", "wrdata probe.txt vi", ".endc", ".end"]) + "\n"


def probe(corner, codes, name):
    """Frequency at each (coarse, fine) of codes, from one oscillator run whose codes step in turn."""
    levels, windows, now = [], [], osc.START
    for coarse, fine in codes:
        levels.append((now, coarse, fine))
        windows.append((now + SETTLE, now + SETTLE + WINDOW))
        now += SETTLE + WINDOW
    levels = [(0.0, *codes[0])] + levels
    spice.run(probe_deck(corner, levels, now), corner["folder"], name, minutes=20)
    data = spice.read_wrdata(corner["folder"] / "probe.txt", ["vi"])
    table = osc.increasing(np.column_stack([data["time"], data["vi"]]))
    found = {}
    for code, (begin, end) in zip(codes, windows):
        time, value = osc.window(table[:, 0], table[:, 1], begin, end)
        found[code] = waves.frequency(time, value, 0.0, skip=0.0)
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


def find_start(corner):
    first = probe(corner, [(code, 32) for code in PROBE_CODES], "loop_probe_coarse")
    codes = np.array(PROBE_CODES, float)
    frequencies = np.array([first[(code, 32)] for code in PROBE_CODES])
    guess = int(np.clip(np.round(np.interp(-FOSC, -frequencies, codes)), 1, 30))
    second = probe(corner, [(coarse, fine) for coarse in (guess - 1, guess, guess + 1) for fine in (16, 48)],
                   "loop_probe_fine")
    coarse, fine, kv = choose_band(second)
    return Start(coarse=coarse, fine=fine, kv=kv)


def record_nodes():
    return ["v(ref)", "v(xchip.ip)", "v(xchip.in)"] + [f"v(f{bit})" for bit in reversed(range(6))]


def prerun(corner, start):
    """Run the start-up alone and decode the TDC's first sample, to place the set point."""
    folder = corner["folder"]
    deck = loop_deck(corner, start, 0, ["v(ref)"] + [f"v({node})" for node in TDC_NODES])
    deck = deck.replace("wrdata loop.txt", "wrdata prerun.txt")
    spice.run(deck, folder, "loop_prerun", minutes=30)
    names = ["ref"] + TDC_NODES
    data = spice.read_wrdata(folder / "prerun.txt", names)
    edges = waves.crossings(data["time"], data["ref"], corner["vdd"] / 2, "rise")
    if edges.size < PRESET_CYCLES:
        raise LoopError(f"{edges.size} reference edges in the start-up run, {PRESET_CYCLES} expected")
    instant = edges[PRESET_CYCLES - 1] + 4e-9
    bits = {name: int(np.interp(instant, data["time"], data[name]) > corner["vdd"] / 2) for name in TDC_NODES}
    quad = [bits[name] for name in ("q3", "q2", "q1", "q0")]
    vern = [bits[f"v{index}"] for index in range(VERN_N)]
    return decoded_phase(quad, vern, start.nq, start.seam)


def measure(corner, cycles):
    data = spice.read_wrdata(corner["folder"] / "loop.txt", ["ref", "ip", "in", "f5", "f4", "f3", "f2", "f1", "f0"])
    time = data["time"]
    keep = np.concatenate([[True], np.diff(time) > 0])
    time = time[keep]
    edges = waves.crossings(time, data["ref"][keep], corner["vdd"] / 2, "rise")
    edges = edges[PRESET_CYCLES - 1:PRESET_CYCLES - 1 + cycles]
    if edges.size < cycles:
        raise LoopError(f"{edges.size} reference edges after the presets, {cycles} expected")
    crossings = waves.crossings(time, data["ip"][keep] - data["in"][keep], 0.0, "rise")
    errors = lockerror.unwrap(lockerror.cycle_errors(edges, crossings), TOSC)
    result = lockerror.summary(errors, HOLD)
    fine = sum((np.interp(edges + 5e-9, time, data[f"f{bit}"][keep]) > corner["vdd"] / 2) * 2 ** bit
               for bit in range(6))
    return result, errors, fine


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=60)
    arguments = parser.parse_args()
    corner = spice.corner()
    if not LIBRARY.exists():
        raise LoopError(f"{LIBRARY} is missing; make cosim builds it")
    start = find_start(corner)
    start.bias = bias_point(corner)
    phase = prerun(corner, start)
    start.phase_set, distance = set_point(phase, start.nq, start.seam)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(loop_deck(corner, start, arguments.cycles, record_nodes()), corner["folder"], "loop", minutes=90)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result, errors, fine = measure(corner, arguments.cycles)
    figures = {
        "start_error_ps": result["start_error"] * 1e12,
        "lock_error_ps": result["lock_error"] * 1e12,
        "lock_drift_ps": result["drift"] * 1e12,
        "settle_cycle": result["settle_cycle"],
        "preset_coarse": start.coarse,
        "preset_fine": start.fine,
        "kv_mhz": start.kv / 1e6,
        "set_distance_codes": distance,
        "fine_hold_min": float(np.min(fine[-HOLD:])),
        "fine_hold_max": float(np.max(fine[-HOLD:])),
        "loop_cpu_s": (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for index, (error, code) in enumerate(zip(errors, fine)):
        print(f"cycle {index:3d}: {error * 1e12:8.2f} ps  fine {int(code):2d}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (LoopError, spice.SimulationError, waves.WaveformError, lockerror.LockError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
