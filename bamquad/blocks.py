import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bamquad import spice, waves

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
CELLS = ROOT / "build" / "cells"

# process, passive corner, vdd, temperature, coil q
CORNERS = {
    "tt": ("tt", "typical", 1.8, 27, 11),
    "ss": ("ss", "high", 1.71, 125, 10),
    "ff": ("ff", "low", 1.89, -40, 12),
    # crossings that the supply and temperature ranges allow, run outside the three corners;
    # each takes the lowest coil q, where start-up margin is least
    "ss_cold": ("ss", "high", 1.71, -40, 10),
    "ff_hot_low": ("ff", "low", 1.71, 125, 10),
    "ss_passives_low": ("ss", "low", 1.71, 125, 10),
    "ff_passives_high": ("ff", "high", 1.89, -40, 10),
}

F_VCO = 3.2e9
F_REF = 100e6
TANK_AMPLITUDE = 1.0
# a weak tank, and the top of the tuning range with it
LOW_AMPLITUDE = 0.4
F_FAST = 3.6e9
TANK_RESISTANCE = 200
DIVIDER_STOP = 52e-9
# the coupled stages of cml2cmos settle within 10 ns
CML2CMOS_STOP = 12e-9


def header(corner):
    """Model cards of the corner's section of the kit library, with the passives moved to the corner."""
    process, passives, vdd, temp, coil_q = CORNERS[corner]
    library = PDK / "libs.tech" / "combined" / "sky130.lib.spice"
    found = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not found:
        raise spice.SimulationError(f"no section {process} in {library}")
    lines = []
    for line in found[1].splitlines():
        if line.startswith(".include"):
            name = line.split()[1].strip("\"'")
            lines.append(f".include {library.parent / name}")
        elif line.startswith("."):
            lines.append(line)
    text = "\n".join(lines)
    # the kit pairs its passive corners with typical transistors only
    if passives != "typical":
        text = text.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
        text = text.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
    return f"{text}\n.temp {temp}\n.param vdd={vdd}\n.param coil_q={coil_q}\n"


def netlists(*cells):
    paths = [CELLS / f"{cell}.spice" for cell in cells]
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        raise spice.SimulationError(f"netlist not built: {', '.join(missing)} (make netlists)")
    return "\n".join(f".include {path}" for path in paths)


def standard_cells():
    return f".include {PDK / 'libs.ref' / 'sky130_fd_sc_hd' / 'spice' / 'sky130_fd_sc_hd.spice'}"


# measurements

def _checked(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise waves.WaveformError("time and value must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise waves.WaveformError("waveform holds a value that is not finite")
    return time, value


def after(time, value, start):
    """The part of a waveform from start on."""
    time, value = _checked(time, value)
    keep = time >= start
    return time[keep], value[keep]


def edge_times(time, value, low, high):
    """Rise and fall times between the levels low and high, one for every complete edge."""
    time, value = _checked(time, value)
    if not low < high:
        raise waves.WaveformError("low level must be under the high level")
    events = []
    for level, name in ((low, "low"), (high, "high")):
        for edge in ("rise", "fall"):
            events += [(t, name, edge) for t in waves.crossings(time, value, level, edge)]
    events.sort()
    rises, falls = [], []
    for (t0, level0, edge0), (t1, level1, edge1) in zip(events, events[1:]):
        if edge0 == edge1 == "rise" and (level0, level1) == ("low", "high"):
            rises.append(t1 - t0)
        elif edge0 == edge1 == "fall" and (level0, level1) == ("high", "low"):
            falls.append(t1 - t0)
    if not rises or not falls:
        raise waves.WaveformError(f"{len(rises)} complete rising and {len(falls)} falling edges")
    return np.asarray(rises), np.asarray(falls)


def duty_cycles(time, value, level):
    """High time over period, for every whole cycle from one rising crossing of level to the next."""
    time, value = _checked(time, value)
    rises = waves.crossings(time, value, level, "rise")
    falls = waves.crossings(time, value, level, "fall")
    if rises.size < 2:
        raise waves.WaveformError(f"{rises.size} rising crossings, two or more needed")
    periods = np.diff(rises)
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.1):
        raise waves.WaveformError("periods differ by over 10 %, a glitch or a missed edge")
    shares = []
    for start, stop in zip(rises, rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise waves.WaveformError(f"{inside.size} falling crossings in the cycle at {start:.4g} s")
        shares.append((inside[0] - start) / (stop - start))
    return np.asarray(shares)


def delays(time, first, second, level_first, level_second, edge):
    """Time from each edge of first to the next edge of the same direction of second."""
    time, first = _checked(time, first)
    time, second = _checked(time, second)
    causes = waves.crossings(time, first, level_first, edge)
    effects = waves.crossings(time, second, level_second, edge)
    found = []
    for cause in causes:
        later = effects[effects > cause]
        if later.size:
            found.append(later[0] - cause)
    if not found:
        raise waves.WaveformError(f"no {edge} edge of the output follows one of the input")
    return np.asarray(found)


def charging_power(time, current, vdd):
    """Supply power spent charging a load, from the current into it: only the inflow is drawn from
    the supply, since the outflow of each falling edge goes to ground."""
    time, current = _checked(time, current)
    return vdd * np.trapezoid(np.clip(current, 0, None), time) / np.ptp(time)


def cycle_counts(time, fast, slow, level_fast, level_slow):
    """Rising edges of fast in each whole cycle of slow, from one rising edge of slow to the next."""
    time, fast = _checked(time, fast)
    time, slow = _checked(time, slow)
    edges_fast = waves.crossings(time, fast, level_fast, "rise")
    edges_slow = waves.crossings(time, slow, level_slow, "rise")
    if edges_slow.size < 2:
        raise waves.WaveformError(f"{edges_slow.size} rising edges of the slow signal, two or more needed")
    return np.diff(np.searchsorted(edges_fast, edges_slow))


# benches

def preamble(title, corner, cells, standard=False):
    vdd = CORNERS[corner][2]
    parts = [f"* {title}", header(corner), netlists(*cells)]
    if standard:
        parts.append(standard_cells())
    parts.append(f"""
vsup vdd 0 {vdd}
ven en 0 {vdd}

* bias as the beta multiplier will give it, about 100 ua into a 4 um diode
xbias vdd vbn 0 sky130_fd_pr__res_high_po_0p35 L=8 mult=1 m=1
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
""")
    return "\n".join(parts)


def tank(vdd, amplitude=TANK_AMPLITUDE, frequency=F_VCO, name="t"):
    """Both sides of one tank, at vdd, through the tank's parallel resistance."""
    return f"""
v{name}p {name}sp 0 dc {vdd} ac 0.5 sin({vdd} {amplitude} {frequency} 0 0 0)
v{name}n {name}sn 0 dc {vdd} ac -0.5 sin({vdd} {amplitude} {frequency} 0 0 180)
r{name}p {name}sp {name}p {TANK_RESISTANCE}
r{name}n {name}sn {name}n {TANK_RESISTANCE}
"""


def lane_load(node, index):
    """Four kit inv_4 inputs and 200 fF of wire estimate."""
    cards = [f"xlane{index}_{k} {node} 0 0 vdd vdd lane{index}_{k} sky130_fd_sc_hd__inv_4" for k in range(4)]
    return "\n".join(cards + [f"cwire{index} {node} 0 200f"])


def cmlbuf_deck(corner):
    vdd = CORNERS[corner][2]
    return preamble("cmlbuf from the tank, loaded by the divider and a cml2cmos", corner,
                    ["cmlbuf", "cml2cmos", "div2_cml"]) + tank(vdd) + f"""
vdut vdd_dut 0 {vdd}
x1 tp tn op on vbn en vdd_dut 0 cmlbuf
xdiv op on en dp dn vbn vdd 0 div2_cml
xcmos op on co cob en vdd 0 cml2cmos
ctdc1 co 0 60f
ctdc2 cob 0 60f
.control
ac lin 1 {F_VCO} {F_VCO}
let cmlbuf_cin = imag(-i(vtp)/v(tp))/(2*pi*{F_VCO})
let cmlbuf_gain = mag((v(op)-v(on))/(v(tp)-v(tn)))
print cmlbuf_cin cmlbuf_gain
tran 1p 4.0625n 0 3p
wrdata cmlbuf.dat v(op) v(on) i(vdut)
.endc
.end
"""


def cmlbuf_figures(log, folder, corner):
    vdd = CORNERS[corner][2]
    values = spice.measures(log, ["cmlbuf_cin", "cmlbuf_gain"])
    data = spice.read_wrdata(folder / "cmlbuf.dat", ["op", "on", "supply"])
    start, stop = 2.5e-9, 4.0625e-9
    time, difference = after(data["time"], data["op"] - data["on"], start)
    _, current = after(data["time"], data["supply"], start)
    return {
        "cmlbuf_gain": values["cmlbuf_gain"],
        "cmlbuf_swing_vppd": np.ptp(difference),
        "cmlbuf_cin_ff": values["cmlbuf_cin"] * 1e15,
        "cmlbuf_mw": -vdd * np.trapezoid(current, time) / (stop - start) * 1e3,
    }


def cml2cmos_deck(corner):
    vdd = CORNERS[corner][2]
    return preamble("cml2cmos after a cmlbuf, into the lane load", corner, ["cmlbuf", "cml2cmos"],
                    standard=True) + tank(vdd) + tank(vdd, LOW_AMPLITUDE, name="w") + f"""
vdut vdd_dut 0 {vdd}
xbuf tp tn bp bn vbn en vdd 0 cmlbuf
x1 bp bn o_drive ob_drive en vdd_dut 0 cml2cmos
vload1 o_drive o 0
vload2 ob_drive ob 0
{lane_load("o", 1)}
{lane_load("ob", 2)}

xbuf_weak wp wn wbp wbn vbn en vdd 0 cmlbuf
x2 wbp wbn weak weakb en vdd 0 cml2cmos
{lane_load("weak", 3)}
{lane_load("weakb", 4)}
.control
tran 1p {CML2CMOS_STOP} 0 2p
wrdata cml2cmos.dat v(o) v(ob) v(weak) v(weakb) i(vdut) v(bp,bn) i(vload1) i(vload2)
.endc
.end
"""


def converter_figures(time, outputs, vdd, prefix):
    """Slowest 20-80 % edges of both outputs and the duty of each."""
    rises, falls, figures = [], [], {}
    for suffix, value in zip(("", "b"), outputs):
        rise, fall = edge_times(time, value, 0.2 * vdd, 0.8 * vdd)
        rises.append(rise.max())
        falls.append(fall.max())
        figures[f"{prefix}_duty{suffix}_pct"] = duty_cycles(time, value, 0.5 * vdd).mean() * 100
    figures[f"{prefix}_rise_ps"] = max(rises) * 1e12
    figures[f"{prefix}_fall_ps"] = max(falls) * 1e12
    return figures


def cml2cmos_figures(log, folder, corner):
    vdd = CORNERS[corner][2]
    data = spice.read_wrdata(folder / "cml2cmos.dat",
                             ["o", "ob", "weak", "weakb", "supply", "input", "load", "loadb"])
    stop = CML2CMOS_STOP
    start = stop - 7 / F_VCO
    keep = data["time"] >= start
    time = data["time"][keep]
    figures = converter_figures(time, (data["o"][keep], data["ob"][keep]), vdd, "cml2cmos")
    figures.update(converter_figures(time, (data["weak"][keep], data["weakb"][keep]), vdd, "cml2cmos_weak"))
    figures["cml2cmos_mw"] = -vdd * np.trapezoid(data["supply"][keep], time) / (stop - start) * 1e3

    # the share of that power which only charges the lane load, which no converter can avoid
    figures["cml2cmos_load_mw"] = sum(charging_power(time, data[name][keep], vdd) for name in ("load", "loadb")) * 1e3

    # o follows ip, so its rising edge comes one converter delay after ip crosses in
    delay = delays(time, data["input"][keep], data["o"][keep], 0.0, 0.5 * vdd, "rise")
    figures["cml2cmos_delay_ps"] = delay.mean() * 1e12
    return figures


def refbuf_deck(corner):
    vdd = CORNERS[corner][2]
    period = 1 / F_REF
    ramp = 200e-12 / 0.6
    return preamble("refbuf from a 50 ohm source, slow edges and a sine", corner, ["refbuf"],
                    standard=True) + f"""
vdut vdd_dut 0 {vdd}
vedge edge_source 0 pulse(0 {vdd} 1n {ramp} {ramp} {period / 2 - ramp} {period})
vsine sine_source 0 sin({vdd / 2} {vdd / 2} {F_REF} 1n)
redge edge_source edge 50
rsine sine_source sine 50
x1 edge out vdd_dut 0 refbuf
x2 sine out_sine vdd 0 refbuf

* samplers, vernier start and wire, then the logic's clock root
ctdc out 0 40f
xlogic out 0 0 vdd vdd logic sky130_fd_sc_hd__inv_4
ctdc_sine out_sine 0 40f
xlogic_sine out_sine 0 0 vdd vdd logic_sine sky130_fd_sc_hd__inv_4
.control
tran 1p 31n 0 5p
wrdata refbuf.dat v(edge) v(out) v(sine) v(out_sine) i(vdut)
.endc
.end
"""


def refbuf_figures(log, folder, corner):
    vdd = CORNERS[corner][2]
    data = spice.read_wrdata(folder / "refbuf.dat", ["edge", "out", "sine", "out_sine", "supply"])
    start, stop = 11e-9, 31e-9
    time, out = after(data["time"], data["out"], start)
    _, edge = after(data["time"], data["edge"], start)
    _, out_sine = after(data["time"], data["out_sine"], start)
    _, current = after(data["time"], data["supply"], start)
    rise, fall = edge_times(time, out, 0.2 * vdd, 0.8 * vdd)
    middle = 0.5 * vdd
    return {
        "refbuf_rise_ps": rise.max() * 1e12,
        "refbuf_fall_ps": fall.max() * 1e12,
        "refbuf_delay_rise_ps": delays(time, edge, out, middle, middle, "rise").mean() * 1e12,
        "refbuf_delay_fall_ps": delays(time, edge, out, middle, middle, "fall").mean() * 1e12,
        "refbuf_duty_pct": duty_cycles(time, out, middle).mean() * 100,
        "refbuf_sine_duty_pct": duty_cycles(time, out_sine, middle).mean() * 100,
        "refbuf_uw": -vdd * np.trapezoid(current, time) / (stop - start) * 1e6,
    }


def divider_deck(corner):
    vdd = CORNERS[corner][2]
    divider = (ROOT / "spice" / "divider.spice").read_text()
    return preamble("divider after the internal cmlbuf, 3.2 GHz in", corner,
                    ["cmlbuf", "cml2cmos", "div2_cml", "cml2cmos_lite", "tspc_div2"],
                    standard=True) + divider + tank(vdd) + tank(vdd, LOW_AMPLITUDE, F_FAST, "f") + f"""
vdut vdd_dut 0 {vdd}
xbuf tp tn bp bn vbn en vdd 0 cmlbuf
x1 bp bn en div_out vbn vdd_dut 0 divider

xbuf_fast fp fn fbp fbn vbn en vdd 0 cmlbuf
x2 fbp fbn en fast_out vbn vdd 0 divider
xtdc_fast fbp fbn tdc_fast_i tdc_fast_ib en vdd 0 cml2cmos
ctdc3 tdc_fast_i 0 60f
ctdc4 tdc_fast_ib 0 60f
xcount_fast fast_out 0 0 vdd vdd count_fast sky130_fd_sc_hd__inv_4
ccount_fast fast_out 0 20f

* the tdc's converter on the same buffer, and the logic's counter clock
xtdc bp bn tdc_i tdc_ib en vdd 0 cml2cmos
ctdc1 tdc_i 0 60f
ctdc2 tdc_ib 0 60f
xcount div_out 0 0 vdd vdd count sky130_fd_sc_hd__inv_4
ccount div_out 0 20f

* the master latch starts in one state, as a real one would, not balanced
.ic v(x1.xcml.mp)={vdd - 0.1} v(x1.xcml.mn)={vdd - 0.5}
.ic v(x2.xcml.mp)={vdd - 0.1} v(x2.xcml.mn)={vdd - 0.5}
.control
tran 1p {DIVIDER_STOP} 0 3p
wrdata divider.dat v(tp) v(tn) v(div_out) i(vdut) v(fp) v(fn) v(fast_out)
.endc
.end
"""


def settled(counts):
    """Counts of the whole output cycles after the first, which may still carry the start."""
    if counts.size < 3:
        raise waves.WaveformError(f"{counts.size} whole output cycles, three or more needed")
    return counts[1:]


def divider_figures(log, folder, corner):
    vdd = CORNERS[corner][2]
    data = spice.read_wrdata(folder / "divider.dat", ["tp", "tn", "out", "supply", "fp", "fn", "fast_out"])
    time = data["time"]
    counts = settled(cycle_counts(time, data["tp"] - data["tn"], data["out"], 0.0, 0.5 * vdd))
    fast_counts = settled(cycle_counts(time, data["fp"] - data["fn"], data["fast_out"], 0.0, 0.5 * vdd))

    # frequency and power over the whole output cycles after the first
    rises = waves.crossings(time, data["out"], 0.5 * vdd, "rise")
    start, stop = rises[1], rises[-1]
    keep = (time >= start) & (time <= stop)
    power = -vdd * np.trapezoid(data["supply"][keep], time[keep]) / (stop - start)
    return {
        "divider_ratio_min": counts.min(),
        "divider_ratio_max": counts.max(),
        "divider_out_mhz": (rises.size - 2) / (stop - start) / 1e6,
        "divider_mw": power * 1e3,
        "divider_fast_ratio_min": fast_counts.min(),
        "divider_fast_ratio_max": fast_counts.max(),
    }


BLOCKS = {
    "cmlbuf": (cmlbuf_deck, cmlbuf_figures),
    "cml2cmos": (cml2cmos_deck, cml2cmos_figures),
    "refbuf": (refbuf_deck, refbuf_figures),
    "divider": (divider_deck, divider_figures),
}


def run_block(name, corner, folder):
    deck, figures = BLOCKS[name]
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    log = spice.run(deck(corner), folder, name)
    return figures(log, folder, corner)


def main(argv=None):
    parser = argparse.ArgumentParser(description="block benches at one corner")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--block", action="append", choices=sorted(BLOCKS), help="run only these blocks")
    parser.add_argument("--folder", default=None)
    options = parser.parse_args(argv)
    folder = Path(options.folder or ROOT / "build" / "blocks" / options.corner)
    names = options.block or list(BLOCKS)

    # two ngspice runs at a time, one folder each
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(run_block, name, options.corner, folder) for name in names}
        failed = False
        for name, job in jobs.items():
            try:
                for key, value in job.result().items():
                    print(f"{key} = {value:.6g}")
            except (spice.SimulationError, waves.WaveformError) as error:
                print(f"{name}: {error}", file=sys.stderr)
                failed = True
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
