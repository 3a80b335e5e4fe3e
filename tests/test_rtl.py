import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from bamquad import reset_check
from bamquad.control import (QUADRANT_CODES, SETTLE, VERN_N, Control, Settings, bisect, clamp, clean_code, decode,
                             dither_codes)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RTL = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != "cosim_top.sv")


def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise AssertionError("Icarus Verilog (iverilog, vvp) is not installed")


def simulate(bench, lines, folder):
    icarus()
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


# the logic's copy, run on the bench's stimulus lines

FIELDS = ["preset_coarse", "preset_fine", "preset_integral", "preset_tail", "preset_dither_gain", "cal_nq",
          "set_quadrant", "set_count", "gain_p", "gain_i"]


class Model(Control):
    def run(self, lines):
        rows = []
        for reset, preset, quad, vern, *given, address, div_edges, we, wdata in lines:
            outputs = self.cycle((quad, vern), Settings(**dict(zip(FIELDS, given))), preset, reset, address,
                                 div_edges, we, wdata)
            rows.append(outputs.row() + [self.state.dither_gain])
        return rows


# stimulus



def tdc_sample(phase, nq, rng=None, bubble=0.0, bad=0.0):
    """TDC code for an oscillator phase in vernier codes (four fraction bits), as the contract
    reads it with no seam: a sample in quadrant q at count c reads (q + 1) nq - 16 c."""
    phase %= 4 * nq
    quadrant = int(phase // nq)
    count = clamp(int(np.floor(((quadrant + 1) * nq - phase) / 16)), 0, VERN_N)
    vern = (1 << count) - 1
    quad = QUADRANT_CODES[quadrant]
    if rng is not None:
        if rng.random() < bubble and 2 < count < VERN_N - 1:
            vern ^= 1 << int(rng.integers(1, count - 1))
        if rng.random() < bad:
            quad = int(rng.integers(0, 16))
    return quad, vern


def set_phase(nq, quadrant_set, count_set):
    return (quadrant_set + 1) * nq - 16 * count_set - 8


def line(reset=1, preset=0, quad=0b0001, vern=0, coarse=16, fine=32, integral=512, tail=8, dither_gain=0,
         nq=128, quadrant_set=1, count_set=2, gain_p=16384, gain_i=4096, address=0, div_edges=0, we=0, wdata=0):
    return [reset, preset, quad, vern, coarse, fine, integral, tail, dither_gain & 0x3FF, nq, quadrant_set,
            count_set, gain_p, gain_i, address, div_edges, we, wdata]


def random_settings(rng):
    nq = int(rng.integers(64, 512))
    return dict(
        coarse=int(rng.integers(0, 32)), fine=int(rng.integers(0, 64)), integral=int(rng.integers(0, 1024)),
        tail=int(rng.integers(0, 16)), dither_gain=int(rng.integers(-40, 80)), nq=nq,
        quadrant_set=int(rng.integers(0, 4)), count_set=int(rng.integers(0, min(nq // 16, VERN_N) + 1)),
        gain_p=int(rng.choice([0, 65535, *rng.integers(1, 40000, 8)])),
        gain_i=int(rng.choice([0, 65535, *rng.integers(1, 2000, 8)])))


def random_lines(rng, cycles):
    lines, phase, drift, left = [], 0.0, 0.0, 0
    settings = random_settings(rng)
    for cycle in range(cycles):
        reset = 0 if cycle == 0 or (left == 0 and rng.random() < 0.004) else 1
        # presets of SETTLE edges or more, which bring new settings, and a few short ones
        if reset and left == 0 and (cycle == 1 or rng.random() < 0.01):
            left = SETTLE + int(rng.integers(-3, 3))
            settings = random_settings(rng)
            drift = rng.normal(0, 20)
        preset = int(left > 0)
        left = max(0, left - 1)
        # a phase walk in vernier codes with four fraction bits, with jumps now and then
        phase += drift + rng.normal(0, 6)
        if rng.random() < 0.02:
            phase += rng.uniform(-900, 900)
        quad, vern = tdc_sample(phase, settings["nq"], rng, bubble=0.1, bad=0.03)
        lines.append(line(reset, preset, quad, vern, address=int(rng.integers(0, 6)), **settings))
    return lines


RELEASE = 2   # edges the registers stay in reset after rst_n rises


def start(sample=(0b0001, 0), **settings):
    """Reset, its release and a preset, then the SETTLE edges that the loop waits after it;
    the last of them is the TDC edge of the first sample that the loop takes."""
    return ([line(reset=0, **settings)] + [line(1, 0, **settings)] * RELEASE + [line(1, 1, **settings)] * 2
            + [line(1, 0, **settings)] * (SETTLE - 1)
            + [line(1, 0, *sample, **settings)])


FIRST = RELEASE + SETTLE + 2   # row of the first sample's TDC edge; its code leaves two rows later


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
    status = np.array([row[10] for row in rows])
    gains = np.array([row[12] for row in rows])
    assert {0, 63} <= set(fines)
    assert np.any(status & 4) and np.any(status & 8)
    assert np.mean(status & 4 == 0) > 0.3
    assert np.any(np.diff(gains) == 1) and np.any(np.diff(gains) == -1)


def test_model_and_logic_agree_near_lock(tmp_path):
    # phases within a few codes of the set point, so nearly every sample is inside the clamp,
    # with Nq, set point, dither gain and loop gains drawn anew at every preset
    rng = np.random.default_rng(7)
    lines = []
    for _ in range(40):
        settings = random_settings(rng)
        target = set_phase(settings["nq"], settings["quadrant_set"], settings["count_set"])
        samples = [tdc_sample(target + rng.normal(0, 40), settings["nq"], rng, bubble=0.05) for _ in range(60)]
        lines += start(samples[0], **settings)[1:] + [line(1, 0, *sample, **settings) for sample in samples[1:]]
    rows = check_against_model([line(reset=0)] + [line()] * RELEASE + lines, tmp_path)
    assert np.mean([row[10] & 4 == 0 for row in rows]) > 0.8


def test_known_answer_sign_and_latency(tmp_path):
    # nq 8 codes, set point 13.5 codes (quadrant 1, count 2); kp 1.0 and ki 0.25 fine code a
    # vernier code; samples of 14 codes (e +0.5) twice, then 12 codes (e -1.5). F carries its
    # fraction through the sigma-delta, and each code leaves two edges after its sample.
    sample_plus, sample_minus = (0b0010, 0b11), (0b0010, 0b1111)
    run = start(sample_plus, fine=32, integral=32 * 16)
    run += [line(1, 0, *sample_plus), line(1, 0, *sample_minus), line(), line(), line()]
    got = [row[1] for row in check_against_model(run, tmp_path)]
    assert got[FIRST:FIRST + 2] == [32, 32]
    assert got[FIRST + 2] == 32   # 0.625 + 32 = 32.625, residue 0.625
    assert got[FIRST + 3] == 33   # 0.625 + 32.125 + 0.625 = 33.375, residue 0.375
    assert got[FIRST + 4] == 30   # -1.875 + 32.25 + 0.375 = 30.75


def test_sigma_delta_keeps_the_fraction(tmp_path):
    # no gain and an integral of 40.25 codes: the code is 41 one edge in four, so its mean
    # over the run is 40.25 where rounding would hold 40
    settings = dict(gain_p=0, gain_i=0, fine=40, integral=40 * 16 + 4)
    target = set_phase(128, 1, 2)
    run = start(tdc_sample(target, 128), **settings) + [line(1, 0, **settings)] * 40
    got = [row[1] for row in check_against_model(run, tmp_path)]
    assert set(got[FIRST + 2:]) == {40, 41}
    assert np.mean(got[FIRST + 2:FIRST + 38]) == pytest.approx(40.25)


def test_short_preset_waits_for_the_settings(tmp_path):
    # new settings on a one-edge preset: the preset holds to the next edge, the loop waits
    # SETTLE edges after that, and its first code (40 + 1.25 * 1.5) leaves two edges after
    # the first sample taken
    settings = dict(fine=40, integral=40 * 16)
    run = [line(reset=0, **settings)] + [line(1, 0, **settings)] * RELEASE + [line(1, 1, **settings)]
    run += [line(1, 0, 0b0010, 0b1, **settings)] * 8
    got = [row[1] for row in check_against_model(run, tmp_path)]
    assert got[RELEASE + 1:RELEASE + 7] == [40] * 6
    assert got[RELEASE + 7] == 41


def test_settings_change_only_with_a_preset(tmp_path):
    # a new gain outside a preset is not taken: kp stays 1.0, not 4.0
    run = start((0b0010, 0b111), fine=32, integral=32 * 16, gain_i=0)
    run += [line(1, 0, 0b0010, 0b111, fine=32, integral=32 * 16, gain_i=0, gain_p=65535)] * 4
    got = [row[1] for row in check_against_model(run, tmp_path)]
    # -0.5 + 32 alternates between 31 and 32 through the sigma-delta; kp 4.0 would give 30
    assert got[FIRST + 2:] == [31, 32, 31]


def test_preset_integral_is_taken_whole(tmp_path):
    # a preset of 63.9375 codes is taken as it is: with ki 1.5 and errors of -0.5 codes the
    # code is 63.1875, then 62.4375 with the residue of 0.1875, so 63 and 62
    settings = dict(fine=63, integral=1023, gain_p=0, gain_i=24576)
    run = start((0b0010, 0b111), **settings) + [line(1, 0, 0b0010, 0b111, **settings)] + [line(1, 0, **settings)] * 2
    got = [row[1] for row in check_against_model(run, tmp_path)]
    assert got[FIRST + 2:FIRST + 4] == [63, 62]


def test_unwrap_carries_across_the_cycle(tmp_path):
    # the phase runs on by 3 codes a cycle through the end of the 32-code cycle; e must keep
    # growing by 3 codes, which kp 2.0 turns into 6 fine codes
    settings = dict(quadrant_set=3, count_set=3, gain_p=32768, gain_i=0, fine=20, integral=20 * 16)
    base = set_phase(128, 3, 3)
    samples = [tdc_sample(base + (1 + 3 * k) * 16 + 8, 128) for k in range(8)]
    run = start(samples[0], **settings) + [line(1, 0, *sample, **settings) for sample in samples[1:]]
    got = [row[1] for row in check_against_model(run, tmp_path)]
    # the dither gain's LMS walks by 1/128 code from zero meanwhile, which can take a
    # sixteenth of a code off e
    assert got[FIRST + 2] == 23   # e of 1.5 codes
    assert np.all(np.abs(np.diff(got[FIRST + 2:]) - 6) <= 1)
    assert got[-1] == 20 + 2 * 16


def test_unwrap_offset_limit(tmp_path):
    # a slip of 0.4 cycle a sample for 200 samples runs the offset into its limit of 2^16
    # sixteenths, 64.25 cycles at Nq 255/16, then the phase returns at the same rate; the
    # error stays clamped until the unwrapped phase, short of the cycles beyond the limit,
    # crosses the set point 64.25 / 0.4 = 160 samples after the turn
    settings = dict(nq=255, quadrant_set=1, count_set=8, gain_p=4000, gain_i=100, fine=32, integral=32 * 16)
    phases = np.r_[np.arange(200) * 0.4, 80 - np.arange(200) * 0.4] * 4 * 255 + set_phase(255, 1, 8)
    samples = [tdc_sample(phase, 255) for phase in phases]
    run = start(samples[0], **settings) + [line(1, 0, *sample, **settings) for sample in samples[1:]]
    rows = check_against_model(run, tmp_path)
    clamped = np.array([row[10] & 4 for row in rows[FIRST + 2:]]) > 0
    assert list(np.nonzero(~clamped)[0]) == [0, 360]


def test_unwrap_offset_limit_at_the_largest_nq(tmp_path):
    # Nq 511 sixteenths: a slip of 0.2 cycle a sample (under a quadrant, so the unwrap never
    # has to guess the way) runs the offset into its limit of 2^16 sixteenths, 32.06 cycles,
    # then returns; the logic saturates the offset less the dither delay, and must clamp the
    # error exactly as the unsaturated sum does, until the unwrapped phase, short of the
    # cycles beyond the limit, crosses the set point 32.06 / 0.2 = 160 samples after the turn
    settings = dict(nq=511, quadrant_set=2, count_set=3, gain_p=4000, gain_i=100, fine=32, integral=32 * 16)
    phases = np.r_[np.arange(200) * 0.2, 40 - np.arange(200) * 0.2] * 4 * 511 + set_phase(511, 2, 3)
    samples = [tdc_sample(phase, 511) for phase in phases]
    run = start(samples[0], **settings) + [line(1, 0, *sample, **settings) for sample in samples[1:]]
    rows = check_against_model(run, tmp_path)
    clamped = np.array([row[10] & 4 for row in rows[FIRST + 2:]]) > 0
    # the 24-code vernier reads only three quarters of a 31.9-code quadrant, so the samples
    # next to the crossing read up to a few codes off and one of them may also fall inside
    unclamped = list(np.nonzero(~clamped)[0])
    assert unclamped[0] == 0 and 360 in unclamped and set(unclamped[1:]) <= {359, 360, 361}


def test_nq_of_17_1_codes_cycle_by_cycle(tmp_path):
    # ff's quadrant of 17.1 vernier codes (274 sixteenths), past the old 8-bit field: a lock
    # run with bubbles and a run that slips through several whole cycles either way, with
    # each set quadrant, in the logic and its copy edge for edge
    rng = np.random.default_rng(171)
    nq = 274
    assert nq > 255 and round(17.1 * 16) == nq
    lines = [line(reset=0, nq=nq)] + [line(nq=nq)] * RELEASE
    for quadrant_set in range(4):
        settings = dict(nq=nq, quadrant_set=quadrant_set, count_set=8, gain_p=10748, gain_i=184,
                        fine=33, integral=33 * 16, dither_gain=int(rng.integers(-20, 60)))
        target = set_phase(nq, quadrant_set, 8)
        walk = target + np.cumsum(rng.normal(0, 12, 80))
        slip = target + np.r_[np.arange(40), 40 - np.arange(40)] * 0.31 * 4 * nq
        samples = [tdc_sample(phase, nq, rng, bubble=0.05) for phase in np.r_[walk, slip]]
        lines += start(samples[0], **settings)[1:] + [line(1, 0, *sample, **settings) for sample in samples[1:]]
    rows = check_against_model(lines, tmp_path)
    status = np.array([row[10] for row in rows])
    assert np.mean(status & 4 == 0) > 0.4 and np.any(status & 4)


def test_error_clamp_and_rails(tmp_path):
    # a ramp past 16 codes of error is clamped and rails the code; a ramp down rails it low
    settings = dict(quadrant_set=0, count_set=0, gain_p=65535, gain_i=0)
    base = set_phase(128, 0, 0)
    run = start(tdc_sample(base + 12 * 16, 128), **settings)
    run += [line(1, 0, *tdc_sample(base + codes * 16, 128), **settings) for codes in (15, 18, 21)]
    run += [line(1, 0, *tdc_sample(base + codes * 16, 128), **settings) for codes in (9, -3, -15, -27, -39)]
    run += [line(1, 0, **settings)] * 2
    rows = check_against_model(run, tmp_path)
    top = rows[FIRST + 4]
    assert top[1] == 63 and top[10] & 0b0110 == 0b0110
    assert rows[FIRST + 3][10] & 0b0100 == 0
    assert rows[-1][1] == 0 and rows[-1][10] & 0b0110 == 0b0110


def test_integrator_clamps_and_recovers(tmp_path):
    # a long positive error rails the integrator; it comes off the rail on the first negative
    # sample; errors of 4.5 and -3.5 codes with ki 2.0
    base = set_phase(128, 1, 2)
    ahead = tdc_sample(base + 4 * 16 + 8, 128)
    behind = tdc_sample(base - 4 * 16 + 8, 128)
    settings = dict(gain_p=0, gain_i=32768)
    run = start(ahead, **settings) + [line(1, 0, *ahead, **settings)] * 20 + [line(1, 0, *behind, **settings)] * 4
    fines = [row[1] for row in check_against_model(run, tmp_path)]
    assert fines[FIRST + 2] == 41 and max(fines) == 63
    assert abs(fines[-1] - (63 - 2 * 7)) <= 1


def test_dither_codes_are_triangular():
    codes = np.array(dither_codes(32767 * 4))
    counts = np.bincount(codes, minlength=15) / codes.size
    assert codes.min() == 0 and codes.max() == 14
    assert counts == pytest.approx(np.r_[np.arange(1, 9), np.arange(7, 0, -1)] / 64, abs=0.002)
    # successive codes are uncorrelated
    centred = codes - codes.mean()
    assert abs(np.mean(centred[1:] * centred[:-1])) / codes.var() < 0.01


def test_dither_gain_tracks_the_delay(tmp_path):
    # the TDC's reference is delayed by 0.75 code a dither step, so a sample reads the phase
    # plus 0.75 d codes; the phase stands in for a loop that holds the mean error at zero.
    # With no loop gain the LMS brings g_d from its preset of 0 to 96/128 and holds it there,
    # and with no delay it holds g_d near 0
    rng = np.random.default_rng(11)
    target = set_phase(128, 1, 2)
    results = []
    for delay in (0.75, 0.0):
        settings = dict(gain_p=0, gain_i=0, dither_gain=0)
        model, rows = Model(), []
        run = start(tdc_sample(target, 128), **settings)
        for stimulus in run:
            rows += model.run([stimulus])
        for _ in range(1500):
            # the code that delays this edge left on the edge before
            code, gain = rows[-1][8], rows[-1][12] / 128
            phase = target - 8 + 16 * (delay * (code - 7) + 7 * gain) + rng.normal(0, 8)
            run.append(line(1, 0, *tdc_sample(phase, 128), **settings))
            rows += model.run(run[-1:])
        got = check_against_model(run, tmp_path)
        results.append(np.array([row[12] for row in got[-500:]]))
    assert results[0].mean() == pytest.approx(96, abs=6)
    assert abs(results[1].mean()) < 4 and np.abs(results[1]).max() <= 16


def test_preset_is_a_running_state(tmp_path):
    # enables and codes follow the presets from time zero with no edge and no reset, and the
    # release hands over with no change on any of them until the first code the loop makes,
    # two edges after the TDC edge of its sample
    binary = tmp_path / "preset.vvp"
    icarus()
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(CASES / "tb_preset.sv"), *map(str, RTL)],
                   check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    rows = [line.split() for line in done.stdout.splitlines()]
    start_row = [row for row in rows if row[0] == "start"]
    changes = [row for row in rows if row[0] == "change"]
    assert start_row == [["start", "0.500", "31", "21", "42", "11"]]
    # released at 67 ns: the preset holds to the edge at 75 and the loop waits to 105, whose
    # sample is unwrapped at 115; its code, 42 - 0.625 = 41.375, leaves at 125
    assert changes[0] == ["change", "125.000", "31", "21", "41", "11"]
    assert all(row[2] == "31" and row[3] == "21" and row[5] == "11" for row in changes)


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
    for (quad, vern), (onehot, valid, clean, count) in zip(lines, got):
        want_clean = clean_code(vern)
        assert onehot == quad, bin(quad)
        assert bool(valid) == decode(quad)[1] == (quad in QUADRANT_CODES), bin(quad)
        assert clean == sum(bit << i for i, bit in enumerate(want_clean)), bin(vern)
        assert count == bisect(want_clean), bin(vern)
    # a single bubble reads as the clean code
    assert bisect(clean_code(0b11011)) == bisect(clean_code(0b11111)) == 5
    assert bisect(clean_code(0b10011111)) == 5
    assert [decode(code) for code in QUADRANT_CODES] == [(0, True), (1, True), (2, True), (3, True)]
    assert decode(0b0000) == (0, False)
    assert decode(0b0110) == (3, False)
    assert not decode(0b1111)[1] and not decode(0b1001)[1]


def test_count_of_a_code_with_a_hole():
    # two neighbouring bubbles survive the filter; bisection reads 6 where the earlier
    # logic counted the 10 set codes
    vern = 0b1111_0011_1111
    assert sum(clean_code(vern)) == 10
    assert bisect(clean_code(vern)) == 6
    assert bisect(clean_code((1 << VERN_N) - 1)) == VERN_N
    assert bisect(clean_code(0)) == 0


def test_reset_leaves_no_output_unknown():
    done = subprocess.run([sys.executable, "-m", "bamquad.reset_check"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    found = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert found == {"unknown_outputs": "0", "reset_checked_bits": "157"}


def test_reset_check_catches_a_register_without_reset(tmp_path):
    # the filter's coarse code held without its reset value reads unknown after a reset
    broken = tmp_path / "pi_filter.sv"
    text = (ROOT / "rtl" / "pi_filter.sv").read_text()
    assert "coarse_held <= COARSE_MID;" in text
    broken.write_text(text.replace("coarse_held <= COARSE_MID;", ""))
    sources = [broken if path.name == "pi_filter.sv" else path for path in RTL]
    result = reset_check.run(sources)
    assert result["unknown_outputs"] == 5 + 5
    assert result["reset_checked_bits"] == 157


def test_reset_check_needs_its_figures():
    with pytest.raises(reset_check.ResetCheckError):
        reset_check.figures("unknown_outputs = 0\n")
    assert reset_check.figures("unknown_before_reset = 3\nunknown_outputs = 1\nreset_checked_bits = 40\n") == {
        "unknown_before_reset": 3, "unknown_outputs": 1, "reset_checked_bits": 40}


def test_model_and_logic_agree_with_the_divider_and_the_bus(tmp_path):
    # cold starts through the calibration with div_out edges near one a cycle, register
    # writes to every writable address (mode, tail, threshold, wake wait), reads at every
    # address, and now and then a reset or a preset
    rng = np.random.default_rng(31)
    for run_index in range(2):
        lines, phase, drift = [], 0.0, rng.normal(0, 30)
        settings = random_settings(rng)
        settings["count_set"] = max(settings["count_set"], 2)
        for cycle in range(5000):
            reset = 0 if cycle == 0 or rng.random() < 0.0003 else 1
            preset = int(rng.random() < 0.0005)
            phase += drift + rng.normal(0, 4)
            quad, vern = tdc_sample(phase, settings["nq"], rng, bubble=0.05, bad=0.005)
            div_edges = int(rng.choice([0, 1, 2], p=[0.004, 0.991, 0.005]))
            we = int(rng.random() < 0.003)
            address = int(rng.choice([0, 3, 9, 10])) if we else int(rng.integers(0, 16))
            wdata = int(rng.integers(0, 3)) if address == 0 else int(rng.integers(0, 256))
            lines.append(line(reset, preset, quad, vern, address=address, div_edges=div_edges, we=we, wdata=wdata,
                              **settings))
        rows = check_against_model(lines, tmp_path)
        states = {row[11] for row, stimulus in zip(rows, lines) if stimulus[14] == 11}
        assert len(states) >= 3, states
