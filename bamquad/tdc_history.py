"""The tdc's reads of one interval after a read well above it and after one well below it."""
import re
import sys

import numpy as np

from bamquad import spice, tdc

# intervals over two vernier steps at tt, each read after a read JUMP above and one JUMP below
TESTS = np.linspace(-6.4e-12, 6.4e-12, 16)
JUMP = 25e-12
PERIOD = tdc.PERIODS * tdc.T_OSC
EDGE = 100e-12


class HistoryError(ValueError):
    pass


def offsets(tests=TESTS, jump=JUMP):
    """The reference edges' offsets, read by read: two warm-up reads, then for each test interval a
    read jump above, the test, a read jump below and the test again."""
    sequence = [0.0] * tdc.SKIP
    for test in tests:
        sequence += [jump, test, -jump, test]
    return np.array(sequence)


def reference(edges_at, vdd):
    """A pwl reference with a rising edge at each time and the bench's high time."""
    points = ["0 0"]
    for edge in edges_at:
        points.append(f"{edge - EDGE / 2:.6e} 0 {edge + EDGE / 2:.6e} {vdd} "
                      f"{edge + tdc.REF_HIGH - EDGE / 2:.6e} {vdd} {edge + tdc.REF_HIGH + EDGE / 2:.6e} 0")
    return f"vref ref_source 0 pwl({' '.join(points)})"


def deck(corner, sequence, name="tdc_history"):
    """The tdc bench's deck, continuous drive, with its reference edges moved by sequence and the
    dither code held at 0."""
    text = tdc.deck(corner, len(sequence), 0.0, name)
    edges_at = tdc.FIRST_EDGE + np.arange(len(sequence)) * PERIOD + np.asarray(sequence)
    text, found = re.subn(r"^vref .*$", reference(edges_at, corner["vdd"]), text, flags=re.M)
    text, held = re.subn(r"^vdither(\d) .*$", r"vdither\1 dither_source\1 0 0", text, flags=re.M)
    stop = tdc.FIRST_EDGE + len(sequence) * PERIOD + 1e-9
    text, stopped = re.subn(r"^tran 1p \S+", f"tran 1p {stop:.6e}", text, flags=re.M)
    if (found, held, stopped) != (1, tdc.DITHER_BITS, 1):
        raise HistoryError("the tdc bench's deck no longer has the lines that this deck replaces")
    return text


def shifts(quadrants, counts, tests=TESTS):
    """Codes by which each test interval reads higher after the read below it than after the read
    above it; quadrants and counts are the reads after the warm-up, in offsets() order."""
    quadrants, counts = np.asarray(quadrants, int), np.asarray(counts, int)
    if quadrants.shape != counts.shape or counts.size != 4 * len(tests):
        raise HistoryError(f"{counts.size} reads for {len(tests)} test intervals, {4 * len(tests)} expected")
    after_high, after_low = counts[1::4], counts[3::4]
    if np.any(quadrants[1::4] != quadrants[3::4]) or np.any(quadrants < 0):
        raise HistoryError("a test interval read in two quadrants or in none")
    return after_low - after_high


def main():
    corner = spice.corner()
    sequence = offsets()
    name = "tdc_history"
    log = spice.run(deck(corner, sequence, name), corner["folder"], name)
    data = tdc.increasing(spice.read_wrdata(corner["folder"] / f"{name}.dat", list(tdc.VECTORS)))
    found = tdc.sample(data["time"], data, corner["vdd"])
    if found["count"].size != sequence.size - tdc.SKIP:
        raise HistoryError(f"{found['count'].size} reads, {sequence.size - tdc.SKIP} expected")
    moved = shifts(found["quadrant"], found["count"])
    for test, high, low in zip(TESTS, found["count"][1::4], found["count"][3::4]):
        print(f"interval {test * 1e12:6.2f} ps: count {high} after the read above, {low} after the read below",
              file=sys.stderr)
    print(f"history_shift_max_codes = {int(np.max(np.abs(moved)))}")
    print(f"history_shifted_reads = {int(np.count_nonzero(moved))}")
    print(f"tdc_history_cpu_s = {spice.cpu_seconds(log):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
