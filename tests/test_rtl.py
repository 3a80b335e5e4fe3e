import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RTL = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != "cosim_top.sv")
VERN_N = 16
FRAC = 18

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


def simulate(bench, lines, folder):
    stimulus = folder / "stimulus.txt"
    stimulus.write_text("".join(" ".join(str(int(value)) for value in line) + "\n" for line in lines))
    binary = folder / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", f"-DSTIMULUS=\"{stimulus}\"", "-o", str(binary),
                    str(CASES / f"{bench}.sv"), *map(str, RTL)], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    rows = [line.split() for line in done.stdout.splitlines() if line and not line.startswith(("VCD", "/"))]
    if len(rows) != len(lines):
        raise AssertionError(f"{bench}: {len(rows)} result lines for {len(lines)} stimulus lines")
    return [[int(word) for word in row] for row in rows]


# reference model of the logic, bit for bit: the arithmetic written out plainly, with
# multiplies, which the logic reaches through its gain tables

SETTLE = 4
OFFSET_LIMIT = 1 << 16


def signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def clamp(value, low, high):
    return max(low, min(high, value))


def clean_code(vern):
    """Bubble-corrected vernier code: the majority of each code and its two neighbours."""
    padded = [1] + [(vern >> i) & 1 for i in range(VERN_N)] + [0]
    return [int(padded[i] + padded[i + 1] + padded[i + 2] >= 2) for i in range(VERN_N)]


def bisect(clean):
    """Count of a cleaned code found by bisection, as the logic's mux trees find it."""
    base, span = 0, 1 << VERN_N.bit_length()
    while span > 1:
        split = base + span // 2
        if split <= VERN_N and clean[split - 1]:
            base = split
        span //= 2
    return base


def decode(quad, vern, nq, seam):
    in_phase, quadrature, in_phase_bar, quadrature_bar = ((quad >> bit) & 1 for bit in (3, 2, 1, 0))
    quadrant = {(1, 0): 0, (1, 1): 1, (0, 1): 2, (0, 0): 3}[(in_phase, quadrature)]
    phase = (quadrant + 1) * nq - 16 * bisect(clean_code(vern)) - signed(seam, 8)
    return phase, in_phase != in_phase_bar and quadrature != quadrature_bar


@dataclass
class Model:
    coarse: int = 16
    fine: int = 32
    integral: int = 32 << FRAC
    tail: int = 8
    enabled: int = 0
    running: int = 0
    settings: tuple = (0, 0, 0, 0, 0)
    wait: int = SETTLE - 1
    last_phase: int = 0
    offset: int = 0
    clamped: int = 0
    at_rail: int = 0
    quad_fault: int = 0
    captured: tuple = (0, 0)

    def edge(self, line):
        reset, preset, _, _, coarse, fine, integral, tail, *given, _ = line
        if not reset:
            self.__init__()
            return
        nq, seam, phase_set, gain_p, gain_i = self.settings
        settled = self.wait == 0

        # settings are taken during a preset when they change, and used SETTLE edges later
        if preset and tuple(given) != self.settings:
            self.settings, self.wait = tuple(given), SETTLE - 1
        elif self.wait:
            self.wait -= 1
        if preset or not settled:
            self.last_phase, self.offset = phase_set, 0
        if preset:
            self.coarse, self.fine, self.tail = coarse, fine, tail
            self.integral = min(integral, 63 * 16) << (FRAC - 4)
            self.enabled = self.running = 1
            self.clamped = self.at_rail = self.quad_fault = 0
            return
        if not (self.running and settled):
            return

        phase, valid = decode(*self.captured, nq, seam)
        step = phase - self.last_phase
        cycles = -1 if step >= 2 * nq else 1 if step < -2 * nq else 0
        offset = self.offset + cycles * 4 * nq

        error_full = phase + offset - phase_set
        error = clamp(error_full, -256, 256)
        integral_next = clamp(self.integral + error * gain_i, 0, 63 << FRAC)
        rounded = (error * gain_p + integral_next + (1 << (FRAC - 1))) >> FRAC
        fine_next = clamp(rounded, 0, 63)

        self.last_phase = phase
        if -OFFSET_LIMIT <= offset < OFFSET_LIMIT:
            self.offset = offset
        self.integral, self.fine = integral_next, fine_next
        self.clamped = int(error != error_full)
        self.at_rail = int(fine_next in (0, 63))
        self.quad_fault |= int(not valid)

    def outputs(self, address):
        status = (self.quad_fault << 3) | (self.clamped << 2) | (self.at_rail << 1) | self.running
        readback = {0: status, 1: self.coarse, 2: self.fine, 3: self.tail}.get(address, 0)
        return [self.coarse, self.fine, self.tail, *[self.enabled] * 5, 0, status, readback]

    def run(self, lines):
        rows = []
        for line in lines:
            self.edge(line)
            # the TDC sample of this edge, held from the falling edge to the next rising one
            self.captured = (line[2], line[3])
            rows.append(self.outputs(line[13]))
        return rows


# stimulus

QUADRANT_CODES = [0b1001, 0b1100, 0b0110, 0b0011]


def tdc_sample(phase, nq, seam, rng=None, bubble=0.0, bad=0.0):
    """TDC code for an oscillator phase in vernier codes (four fraction bits), as the contract reads it."""
    phase %= 4 * nq
    quadrant = int(phase // nq)
    count = clamp(int(np.floor(((quadrant + 1) * nq - phase - signed(seam, 8)) / 16)), 0, VERN_N)
    vern = (1 << count) - 1
    quad = QUADRANT_CODES[quadrant]
    if rng is not None:
        if rng.random() < bubble and 2 < count < VERN_N - 1:
            vern ^= 1 << int(rng.integers(1, count - 1))
        if rng.random() < bad:
            quad = int(rng.integers(0, 16))
    return quad, vern


def line(reset=1, preset=0, quad=0b1001, vern=0, coarse=16, fine=32, integral=512, tail=8, nq=128, seam=0,
         phase_set=200, gain_p=16384, gain_i=4096, address=0):
    return [reset, preset, quad, vern, coarse, fine, integral, tail, nq, seam & 0xFF, phase_set, gain_p, gain_i,
            address]


def random_settings(rng):
    nq = int(rng.integers(64, 256))
    return dict(
        coarse=int(rng.integers(0, 32)), fine=int(rng.integers(0, 64)), integral=int(rng.integers(0, 1024)),
        tail=int(rng.integers(0, 16)), nq=nq, seam=int(rng.integers(-40, 40)),
        phase_set=int(rng.integers(0, min(4 * nq, 1024))),
        gain_p=int(rng.choice([0, 65535, *rng.integers(1, 40000, 8)])),
        gain_i=int(rng.choice([0, 65535, *rng.integers(1, 2000, 8)])))


def random_lines(rng, cycles):
    lines, phase, drift, left = [], 0.0, 0.0, 0
    settings = random_settings(rng)
    for cycle in range(cycles):
        reset = 0 if cycle == 0 or (left == 0 and rng.random() < 0.004) else 1
        # presets of SETTLE edges or more, which bring new settings
        if reset and left == 0 and (cycle == 1 or rng.random() < 0.01):
            left = SETTLE + int(rng.integers(0, 3))
            settings = random_settings(rng)
            drift = rng.normal(0, 20)
        preset = int(left > 0)
        left = max(0, left - 1)
        # a phase walk in vernier codes with four fraction bits, with jumps now and then
        phase += drift + rng.normal(0, 6)
        if rng.random() < 0.02:
            phase += rng.uniform(-900, 900)
        quad, vern = tdc_sample(phase, settings["nq"], settings["seam"], rng, bubble=0.1, bad=0.01)
        lines.append(line(reset, preset, quad, vern, address=int(rng.integers(0, 6)), **settings))
    return lines


def start(sample=(0b1001, 0), **settings):
    """Reset, then a preset of SETTLE edges whose last TDC sample the first update uses."""
    return [line(reset=0, **settings)] + [line(1, 1, **settings)] * (SETTLE - 1) + [line(1, 1, *sample, **settings)]


# tests

def check_against_model(lines, tmp_path):
    expected = Model().run(lines)
    got = simulate("tb_bamquad_ctrl", lines, tmp_path)
    for cycle, (want, have) in enumerate(zip(expected, got)):
        assert have == want, f"cycle {cycle}: logic {have}, model {want}, stimulus {lines[cycle]}"
    return got


def test_model_and_logic_agree_on_random_runs(tmp_path):
    rng = np.random.default_rng(20240611)
    lines = random_lines(rng, 4000)
    rows = check_against_model(lines, tmp_path)
    # the run covers the cases that matter
    fines = np.array([row[1] for row in rows])
    status = np.array([row[9] for row in rows])
    assert {0, 63} <= set(fines)
    assert np.any(status & 4) and np.any(status & 8)
    assert np.mean(status & 4 == 0) > 0.3


def test_model_and_logic_agree_near_lock(tmp_path):
    # phases within a few codes of the set point, so nearly every sample is inside the clamp,
    # with Nq, seam, set point and gains drawn anew at every preset
    rng = np.random.default_rng(7)
    lines = []
    for _ in range(40):
        settings = random_settings(rng)
        set_phase = settings["phase_set"]
        samples = [tdc_sample(set_phase + rng.normal(0, 40), settings["nq"], settings["seam"], rng, bubble=0.05)
                   for _ in range(60)]
        lines += start(samples[0], **settings)[1:] + [line(1, 0, *sample, **settings) for sample in samples[1:]]
    rows = check_against_model([line(reset=0)] + lines, tmp_path)
    assert np.mean([row[9] & 4 == 0 for row in rows]) > 0.8


def test_known_answer_and_sign(tmp_path):
    # nq 8 codes, seam 0, set point 12.5 codes; kp 1.0 and ki 0.25 fine code a vernier code;
    # samples of 13 codes (e +0.5) twice, then 11 codes (e -1.5), each used at the next edge
    run = start((0b1100, 0b111), fine=32, integral=32 * 16)
    run += [line(quad=0b1100, vern=0b111), line(quad=0b1100, vern=0b11111), line(), line()]
    got = [row[1] for row in check_against_model(run, tmp_path)]
    assert got[4] == 32
    assert got[5] == 33   # round(0.5 + 32.125)
    assert got[6] == 33   # round(0.5 + 32.25)
    assert got[7] == 30   # round(-1.5 + 31.875)


def test_short_preset_waits_for_the_settings(tmp_path):
    # new settings on a one-edge preset: the code holds for SETTLE edges, then the first
    # update takes the sample of the edge before it
    settings = dict(fine=40, integral=40 * 16)
    run = [line(reset=0, **settings), line(1, 1, **settings)]
    run += [line(1, 0, 0b1100, 0b111, **settings)] * 5
    got = [row[1] for row in check_against_model(run, tmp_path)]
    assert got[1:5] == [40] * 4
    assert got[5] == 41   # round(0.5 + 40.125)


def test_settings_change_only_with_a_preset(tmp_path):
    # a new gain outside a preset is not taken: kp stays 1.0, not 4.0
    run = start((0b1100, 0b11111), fine=32, integral=32 * 16, gain_i=0)
    run += [line(1, 0, 0b1100, 0b11111, fine=32, integral=32 * 16, gain_i=0, gain_p=65535)] * 3
    got = [row[1] for row in check_against_model(run, tmp_path)]
    assert got[5:] == [31, 31, 31]   # round(-1.5 + 32)


def test_preset_integral_above_the_rail_is_held(tmp_path):
    # a preset of 63.94 codes is taken as 63: with ki 1.5 and an error of -0.5 codes the
    # integral becomes 62.25 codes, and the code 62 (the earlier logic clamped 63.19 to 63)
    settings = dict(fine=63, integral=1023, gain_p=0, gain_i=24576, phase_set=216)
    run = start((0b1100, 0b111), **settings) + [line(1, 0, **settings)]
    got = [row[1] for row in check_against_model(run, tmp_path)]
    assert got[5] == 62


def test_unwrap_carries_across_the_cycle(tmp_path):
    # the phase runs on by 3 codes a cycle through the end of the 32-code cycle; e must keep
    # growing by 3 codes, which kp 1.0 turns into 3 fine codes
    settings = dict(phase_set=0, gain_p=16384, gain_i=0, fine=20, integral=20 * 16)
    run = start(tdc_sample(26 * 16, 128, 0), **settings)
    run += [line(1, 0, *tdc_sample((29 + 3 * k) * 16, 128, 0), **settings) for k in range(6)]
    got = [row[1] for row in check_against_model(run, tmp_path)]
    assert got[5] == 14
    assert np.all(np.diff(got[5:]) == 3)


def test_unwrap_offset_limit(tmp_path):
    # a slip of 0.4 cycle a sample for 200 samples runs the offset into its limit of 2^16
    # sixteenths, 64.25 cycles at Nq 255/16, then the phase returns at the same rate; the
    # error stays clamped until the unwrapped phase, short of the cycles beyond the limit,
    # crosses the set point 64.25 / 0.4 = 160 samples after the turn
    settings = dict(phase_set=500, nq=255, gain_p=4000, gain_i=100, fine=32, integral=32 * 16)
    phases = np.r_[np.arange(200) * 0.4, 80 - np.arange(200) * 0.4] * 4 * 255 + 500
    samples = [tdc_sample(phase, 255, 0) for phase in phases]
    run = start(samples[0], **settings) + [line(1, 0, *sample, **settings) for sample in samples[1:]]
    rows = check_against_model(run, tmp_path)
    clamped = np.array([row[9] & 4 for row in rows[5:]]) > 0
    assert list(np.nonzero(~clamped)[0]) == [0, 360]


def test_error_clamp_and_rails(tmp_path):
    # a ramp past 16 codes of error is clamped and rails the code; a ramp down rails it low
    settings = dict(phase_set=0, gain_p=65535, gain_i=0)
    run = start(tdc_sample(12 * 16, 128, 0), **settings)
    run += [line(1, 0, *tdc_sample(codes * 16, 128, 0), **settings) for codes in (15, 18, 21)]
    run += [line(1, 0, *tdc_sample(codes * 16, 128, 0), **settings) for codes in (9, -3, -15, -27, -39)]
    rows = check_against_model(run, tmp_path)
    top = rows[8]
    assert top[1] == 63 and top[9] & 0b0110 == 0b0110
    assert rows[5][9] & 0b0100 == 0
    assert rows[-1][1] == 0 and rows[-1][9] & 0b0110 == 0b0110


def test_integrator_clamps_and_recovers(tmp_path):
    # a long positive error rails the integrator; it comes off the rail on the first negative sample
    ahead = tdc_sample(4 * 16, 128, 0)
    behind = tdc_sample(-4 * 16, 128, 0)
    settings = dict(phase_set=0, gain_p=0, gain_i=16384)
    run = start(ahead, **settings) + [line(1, 0, *ahead, **settings)] * 20 + [line(1, 0, *behind, **settings)] * 3
    fines = [row[1] for row in check_against_model(run, tmp_path)]
    assert fines[5] == 36 and max(fines) == 63
    assert fines[-1] == 63 - 2 * 4


def test_decode_sweep_with_bubbles(tmp_path):
    lines = []
    for quad in range(16):
        for count in range(VERN_N + 1):
            thermometer = (1 << count) - 1
            lines.append([quad, thermometer])
            if 2 < count < VERN_N - 1:
                lines.append([quad, thermometer ^ (1 << (count // 2))])
                lines.append([quad, thermometer | (1 << (count + 2))])
                lines.append([quad, thermometer ^ (3 << (count // 2 - 1))])
    got = simulate("tb_tdc_decode", lines, tmp_path)
    quadrant_bits = {(1, 0): 0b0001, (1, 1): 0b0010, (0, 1): 0b0100, (0, 0): 0b1000}
    for (quad, vern), (onehot, valid, clean, count) in zip(lines, got):
        want_clean = clean_code(vern)
        assert onehot == quadrant_bits[((quad >> 3) & 1, (quad >> 2) & 1)], bin(quad)
        assert bool(valid) == decode(quad, vern, 125, 0)[1]
        assert clean == sum(bit << i for i, bit in enumerate(want_clean)), bin(vern)
        assert count == bisect(want_clean), bin(vern)
    # a single bubble reads as the clean code, and quadrant 1 at code 5 gives 2 nq - 5 - seam
    assert decode(0b1100, 0b11111, 125, 232)[0] == 250 - 80 + 24
    assert decode(0b1100, 0b11011, 125, 232)[0] == decode(0b1100, 0b11111, 125, 232)[0]
    assert decode(0b1100, 0b10011111, 125, 232)[0] == decode(0b1100, 0b11111, 125, 232)[0]
    assert not decode(0b1111, 0, 125, 232)[1]


def test_count_of_a_code_with_a_hole():
    # two neighbouring bubbles survive the filter; bisection reads 6 where the earlier
    # logic counted the 10 set codes
    vern = 0b1111_0011_1111
    assert sum(clean_code(vern)) == 10
    assert bisect(clean_code(vern)) == 6
    assert bisect(clean_code((1 << VERN_N) - 1)) == VERN_N
    assert bisect(clean_code(0)) == 0


def test_reset_leaves_no_output_unknown(tmp_path):
    binary = tmp_path / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(CASES / "tb_reset.sv"), *map(str, RTL)],
                   check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    counts = dict(line.split(maxsplit=1) for line in done.stdout.splitlines() if line.startswith(("before", "after")))
    # the check sees unknowns before the reset, so a clean result after it means something
    assert int(counts["before"].split()[0]) > 0
    assert counts["after"] == "0 of 33"
