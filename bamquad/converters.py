"""Converters bench: the lane and TDC clocks from the oscillator itself.

The deck (benches/converters.sp) is the analog top with its own lane loads and the TDC's input
stages, at tail code 8 (the logic's reset value) and a coarse code near 3.2 GHz, kicked from rest.
Over the read window it prints, for the four lane clocks and the four TDC phases, the full-swing
rising edges, the longest time without one, the swing and the duty error.
"""
import string
import sys
from pathlib import Path

import numpy as np

from bamquad import spice, waves

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "converters.sp"

# the coarse code nearest 3.2 GHz at fine 32, from the loop bench's band search at each corner
# (a clean clone's CI run at b2ecb1c, schematic); at the crossings the tanks run at 3.17 to
# 3.23 GHz there (converters bench at 33a4f1b)
BAND = {"tt": 13, "ss": 5, "ff": 25}
# the tank settles within 8 ns of its kick at ss, -40 C, 1.71 V; 32 periods are read after it
READ_START = 10e-9
STOP = 20e-9
# an edge counts when it passes from 20 % to 80 % of the supply
LOW, HIGH = 0.2, 0.8

LANES = ["cki", "ckib", "ckq", "ckqb"]
PHASES = ["pi", "pib", "pq", "pqb"]
COLUMNS = LANES + PHASES + ["tank_i", "tank_q", "lane_ip", "lane_in", "div_out", "supply"]


def deck(corner, coarse):
    """The bench's deck with the corner, the supply, the coarse code and the stop time filled in."""
    bits = {f"c{bit}": "high" if coarse >> bit & 1 else "0" for bit in range(5)}
    return string.Template(DECK.read_text()).substitute(
        header=corner["header"], netlist=corner["netlist"], root=ROOT, vdd=f"{corner['vdd']:g}",
        coarse=coarse, stop=f"{STOP:g}", **bits)


def full_rises(time, value, vdd):
    """Times at which value passes HIGH of vdd on a rise that started under LOW of vdd."""
    low = waves.crossings(time, value, LOW * vdd, "rise")
    high = waves.crossings(time, value, HIGH * vdd, "rise")
    found = []
    for edge in high:
        before = low[low < edge]
        # the last low crossing must come after the previous full rise, or the wave never fell
        if before.size and (not found or before[-1] > found[-1]):
            found.append(edge)
    return np.asarray(found)


def longest_gap(rises, start, stop, period):
    """Longest time from start to stop without a rise, in periods; the window's ends count."""
    if not stop > start or not period > 0:
        raise waves.WaveformError("the window or the period is empty")
    inside = rises[(rises > start) & (rises < stop)]
    return float(np.max(np.diff(np.concatenate(([start], inside, [stop])))) / period)


def time_above(time, value, level):
    """Time that a piecewise-linear wave spends over level, each crossing interpolated."""
    step = np.diff(time)
    first, second = value[:-1] - level, value[1:] - level
    over = (first > 0) & (second > 0)
    crossing = (first > 0) != (second > 0)
    # the part of a crossing segment on the high side of the level
    share = np.where(first > 0, first, second)[crossing] / np.abs(second - first)[crossing]
    return float(np.sum(step[over]) + np.sum(step[crossing] * share))


def duty_error(time, value, vdd):
    """|share of time above half the supply - 50 %| in percent, over whole cycles where the wave
    has two rising crossings or more, else over the whole wave (a stuck clock reads 50)."""
    level = 0.5 * vdd
    rises = waves.crossings(time, value, level, "rise")
    if rises.size >= 2:
        inside = (time > rises[0]) & (time < rises[-1])
        time = np.concatenate(([rises[0]], time[inside], [rises[-1]]))
        value = np.concatenate(([level], value[inside], [level]))
    share = time_above(time, value, level) / np.ptp(time)
    return abs(share - 0.5) * 100


def group_figures(time, outputs, vdd, period, prefix):
    """Worst of a group of outputs: least full-swing rises, longest gap, least swing, worst duty."""
    edges, gaps, swings, duties = [], [], [], []
    for value in outputs:
        rises = full_rises(time, value, vdd)
        edges.append(rises.size)
        gaps.append(longest_gap(rises, time[0], time[-1], period))
        swings.append(np.ptp(value) / vdd * 100)
        duties.append(duty_error(time, value, vdd))
    return {
        f"{prefix}_edges": min(edges),
        f"{prefix}_gap_periods": max(gaps),
        f"{prefix}_swing_pct": min(swings),
        f"{prefix}_duty_error_pct": max(duties),
    }


def figures(data, vdd):
    """The bench's figures from its wrdata columns, over the read window."""
    keep = data["time"] >= READ_START
    time = data["time"][keep]
    if time.size < 2 or time[-1] < STOP * 0.99:
        raise waves.WaveformError("the run stopped before the end of its read window")
    cycles = waves.crossings(time, data["tank_i"][keep], 0.0, "rise")
    if cycles.size < 3:
        raise waves.WaveformError(f"the tank crossed zero {cycles.size} times in the read window")
    period = float(np.mean(np.diff(cycles)))
    result = {
        "tank_cycles": cycles.size,
        "f_osc_ghz": 1e-9 / period,
        "tank_v": max(np.max(np.abs(data[name][keep])) for name in ("tank_i", "tank_q")),
        "lane_buffer_low_v": np.min(data["lane_ip"][keep]),
        "lane_buffer_high_v": np.max(data["lane_ip"][keep]),
    }
    result.update(group_figures(time, [data[name][keep] for name in LANES], vdd, period, "lane"))
    result.update(group_figures(time, [data[name][keep] for name in PHASES], vdd, period, "tdc"))
    return result


def main():
    corner = spice.corner()
    coarse = BAND.get(corner["name"])
    if coarse is None:
        raise spice.SimulationError(f"no coarse code for corner {corner['name']}")
    log = spice.run(deck(corner, coarse), corner["folder"], "converters")
    data = spice.read_wrdata(corner["folder"] / "converters.dat", COLUMNS)
    result = figures(data, corner["vdd"])
    result["coarse"] = coarse
    result["converters_cpu_s"] = spice.cpu_seconds(log)
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, waves.WaveformError) as error:
        print(f"converters bench failed: {error}", file=sys.stderr)
        sys.exit(1)
