import sys

import numpy as np

from bamquad import spice
from bamquad.waves import crossings

STAGES = 24
# stages 2 to 21: an even count, so rising and falling outputs weigh the same, each one loaded by the
# stage and arbiter after it
FIRST, LAST = 2, 22
# a stage's step depends on how far the stop leads the start there, since an arbiter clocked before
# the start arrives loads the start line; over codes 1 to 23 of the tdc bench the stop goes from about
# 40 ps behind the start to 100 ps ahead, as it does here along the chain. The chain's mean step still
# reads 3 to 13 % under the bench's fitted step at tt, ss, ff and the two passive crossings, so the
# bench has the last word
STOP_LAG = 40e-12
EDGE = 200e-12
CODES = (0, 7, 14)
STOP_TIME = 1.6e-9


class TrackError(ValueError):
    pass


def rail_nodes(line):
    """The plain and b rail names of a vernier line."""
    return (line, f"{line}b")


def rises(rail, stage):
    """Whether a rail's node rises after a rising launch: the plain rail after an even number of
    stages, the b rail after an odd one."""
    return (stage % 2 == 0) == (not rail.endswith("b"))


def vernier(vdd):
    lines = ["* start and stop launched by kit buffers, the stop behind"]
    for name, rail, lag in (("s", "s0", 0.0), ("sb", "sb0", 0.0), ("t", "t0", STOP_LAG), ("tb", "tb0", STOP_LAG)):
        low, high = (vdd, 0) if name.endswith("b") else (0, vdd)
        lines.append(f"v{name}_source {name}_source 0 pulse({low} {high} {EDGE + lag:.4g} 30p 30p 1.2n 4n)")
        lines.append(f"xb{name} {name}_source 0 0 vdd vdd {rail} sky130_fd_sc_hd__buf_2")
    lines.append("* vernier stages and arbiters, wired as in the tdc")
    for k in range(STAGES):
        lines.append(f"xst{k} s{k} sb{k} t{k} tb{k} s{k + 1} sb{k + 1} t{k + 1} tb{k + 1} vdd 0 vern_stage")
        if k % 2 == 0:
            lines.append(f"xar{k} tb{k + 1} sb{k + 1} sb{k} v{k} nv{k} vdd 0 saff")
        else:
            lines.append(f"xar{k} t{k + 1} s{k + 1} s{k} v{k} nv{k} vdd 0 saff")
        lines.append(f"xload{k} v{k} 0 0 vdd vdd nc_v{k} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def dither_path(code, cell="ref_dtc"):
    """The bench's reference buffer, the dither delay at a fixed code, the wire and the reference
    gate, with the sampler clock loaded by the tdc's two quadrant samplers and two edge latches."""
    bits = " ".join(f"d{code}_{bit}" for bit in reversed(range(4)))
    lines = [f"xrefbuf{code} ref_in ref{code} vdd 0 refbuf"]
    for bit in range(4):
        lines.append(f"rd{code}_{bit} d{code}_{bit} {'vdd' if (code >> bit) & 1 else 0} 100")
    lines += [
        f"xdtc{code} ref{code} {bits} refd{code} vdd 0 {cell}",
        f"cwire{code} refd{code} 0 5f",
        f"xgate{code} refd{code} vdd win{code} sclk{code} sdel{code} tail{code} vdd 0 ref_gate",
        f"xsi{code} sclk{code} vdd 0 nc_qi{code} nc_qib{code} nc_hi{code} nc_li{code} vdd 0 quad_sampler",
        f"xsq{code} sclk{code} vdd 0 nc_qq{code} nc_qqb{code} nc_hq{code} nc_lq{code} vdd 0 quad_sampler",
        f"xstop{code} 0 0 0 0 sclk{code} nc_t{code} nc_tb{code} " + " ".join(f"nc_r{bit}_{code}" for bit in range(4)) + " vdd 0 quad_record",
        f"xstart{code} 0 0 0 0 sclk{code} nc_s{code} nc_sb{code} " + " ".join(f"nc_q{bit}_{code}" for bit in range(4)) + " vdd 0 quad_record",
    ]
    return "\n".join(lines)


def probes():
    names = [f"ref{code}" for code in CODES] + [f"refd{code}" for code in CODES] + [f"sclk{code}" for code in CODES]
    for k in range(FIRST, LAST + 1):
        names += [f"{rail}{k}" for line in ("s", "t") for rail in rail_nodes(line)]
    return names


def deck(corner, cell="ref_dtc"):
    vdd = corner["vdd"]
    paths = "\n".join(dither_path(code, cell) for code in CODES)
    vectors = " ".join(f"v({name})" for name in probes())
    return f"""dither delay against the vernier step, corner {corner['name']}
.include {corner['header']}
.include {corner['netlist']}
vdd vdd 0 {vdd}

* reference, 100 ps edges from 50 ohm as on the tdc bench
vref ref_source 0 pulse(0 {vdd} {EDGE:.4g} 100p 100p 1.2n 4n)
rref ref_source ref_in 50
{paths}

{vernier(vdd)}

.options method=trap klu
.control
tran 0.2p {STOP_TIME:.4g} 0 1p
wrdata dither_track.dat {vectors}
.endc
.end
"""


def first_edge(time, wave, vdd, name, kind="both"):
    edges = crossings(time, wave, vdd / 2, kind)
    edges = edges[edges > EDGE / 2]
    if edges.size == 0:
        raise TrackError(f"{name} never {'rises' if kind == 'rise' else 'switches'}")
    return float(edges[0])


def vernier_step(time, waves, vdd, first=FIRST, last=LAST):
    """Mean vernier step over stages first to last - 1 on both rails, and its parts where the
    stage's output rises and where it falls."""
    if (last - first) % 2 or last - first < 2:
        raise TrackError("the measured stages must be an even number, two or more")
    rising, falling = [], []
    for start_rail, stop_rail in zip(rail_nodes("s"), rail_nodes("t")):
        start = np.array([first_edge(time, waves[f"{start_rail}{k}"], vdd, f"{start_rail}{k}") for k in range(first, last + 1)])
        stop = np.array([first_edge(time, waves[f"{stop_rail}{k}"], vdd, f"{stop_rail}{k}") for k in range(first, last + 1)])
        for k, step in zip(range(first + 1, last + 1), np.diff(start) - np.diff(stop)):
            (rising if rises(start_rail, k) else falling).append(step)
    steps = np.array(rising + falling)
    if steps.mean() <= 0:
        raise TrackError("the start line is no slower than the stop line")
    return {"step_ps": float(steps.mean()) * 1e12, "step_rise_ps": float(np.mean(rising)) * 1e12,
            "step_fall_ps": float(np.mean(falling)) * 1e12}


def dither_delays(time, waves, vdd, node):
    """Delay from each dither path's reference to the first rising edge of its node, by code."""
    delays = {}
    for code in CODES:
        ref = first_edge(time, waves[f"ref{code}"], vdd, f"ref{code}", "rise")
        delays[code] = first_edge(time, waves[f"{node}{code}"], vdd, f"{node}{code}", "rise") - ref
    return delays


def dither_span(delays):
    """Seven units' delay from a straight line through the delays at codes 0, 7 and 14."""
    codes = np.array(sorted(delays))
    if codes.size < 2 or np.ptp(codes) < 7:
        raise TrackError("the dither codes do not spread over half their range")
    slope = np.polyfit(codes, [delays[code] for code in codes], 1)[0]
    if slope <= 0:
        raise TrackError("the dither delay falls as its code grows")
    return 7 * float(slope)


def figures(data, vdd):
    missing = [name for name in probes() if name not in data]
    if missing:
        raise TrackError(f"missing waves: {', '.join(missing)}")
    time = data["time"]
    result = vernier_step(time, data, vdd)
    step = result["step_ps"] * 1e-12
    for node, label in (("refd", "refd"), ("sclk", "sclk")):
        delays = dither_delays(time, data, vdd, node)
        span = dither_span(delays)
        result[f"span_{label}_ps"] = span * 1e12
        result[f"span_{label}_steps"] = span / step
        result[f"delay0_{label}_ps"] = delays[0] * 1e12
    return result


def main():
    corner = spice.corner()
    spice.run(deck(corner), corner["folder"], "dither_track")
    data = spice.read_wrdata(corner["folder"] / "dither_track.dat", probes())
    for name, value in figures(data, corner["vdd"]).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
