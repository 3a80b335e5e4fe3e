import numpy as np
import pytest

from bamquad import control, zloop
from bamquad.control import SETTLE, Control, ControlError, Settings, tdc_sample

IDLE = (0b0001, 0)
RELEASE = 2


def preset_start(model, settings, sample=IDLE, edges=2):
    """A reset and its release, a preset over edges, then the SETTLE edges the loop waits;
    the last of them takes its first sample."""
    rows = [model.cycle(IDLE, settings, rst_n=False)]
    rows += [model.cycle(IDLE, settings) for _ in range(RELEASE)]
    rows += [model.cycle(IDLE, settings, preset_load=True) for _ in range(edges)]
    rows += [model.cycle(IDLE, settings) for _ in range(SETTLE - 1)]
    rows.append(model.cycle(sample, settings))
    return rows


def test_known_answer_through_the_cycle_interface():
    # nq 8 codes, set point 13.5 codes; kp 1.0 and ki 0.25 fine code a vernier code; samples
    # of 14 codes (e +0.5) twice, then 12 codes (e -1.5); each code leaves two edges later
    settings = Settings(preset_fine=32, preset_integral=32 * 16, gain_p=16384, gain_i=4096)
    plus, minus = (0b0010, 0b11), (0b0010, 0b1111)
    model = Control()
    preset_start(model, settings, plus)
    fines = [model.cycle(sample, settings).fine for sample in (plus, minus, IDLE, IDLE)]
    assert fines[:4] == [32, 32, 33, 30]
    assert model.error == pytest.approx(-1.5)
    assert model.integral == pytest.approx(32 + 0.25 * (0.5 + 0.5 - 1.5))


@pytest.mark.parametrize("record", [0b0000, 0b0110, 0b1010])
def test_an_invalid_read_repeats_the_last_error(record):
    # as the known answer, with the third sample's record holding no gate or two: the filter
    # takes +0.5 a third time instead of the -1.5 that its vernier word would give
    settings = Settings(preset_fine=32, preset_integral=32 * 16, gain_p=16384, gain_i=4096)
    plus, invalid = (0b0010, 0b11), (record, 0b1111)
    model = Control()
    preset_start(model, settings, plus)
    fines = [model.cycle(sample, settings).fine for sample in (plus, invalid, IDLE, IDLE)]
    assert fines[:4] == [32, 32, 33, 33]
    assert model.error == pytest.approx(0.5)
    assert model.integral == pytest.approx(32 + 0.25 * 1.5)
    assert model.state.quad_fault == 1


def test_an_invalid_first_read_after_a_preset_leaves_the_codes():
    settings = Settings(preset_fine=32, preset_integral=32 * 16, gain_p=16384, gain_i=4096)
    model = Control()
    preset_start(model, settings, (0b0000, 0b1111))
    fines = [model.cycle(sample, settings).fine for sample in (IDLE, IDLE)]
    assert fines == [32, 32]
    assert model.error == 0 and model.integral == 32


def test_a_read_after_an_invalid_one_unwraps_against_the_last_valid_one():
    # quadrant 1 at 14 codes, an invalid read, then quadrant 2 at count 0 (24 codes, e +10.5):
    # one quadrant on from the last valid read, so no cycle is added or taken off
    settings = Settings(preset_fine=32, preset_integral=32 * 16, gain_p=0, gain_i=4096)
    model = Control()
    preset_start(model, settings, (0b0010, 0b11))
    for sample in ((0b0000, 0), (0b0100, 0), IDLE, IDLE):
        model.cycle(sample, settings)
    assert model.state.offset == 0
    assert model.error == pytest.approx(10.5)


def test_inverted_sign_would_show():
    # a sample ahead of the set point raises the code; behind it lowers it
    settings = Settings(preset_fine=32, preset_integral=32 * 16, gain_i=0)
    results = []
    for sample in ((0b0010, 0b1), (0b0010, 0b11111)):
        model = Control()
        preset_start(model, settings, sample)
        results.append([model.cycle(sample, settings).fine for _ in range(3)][-1])
    assert results[0] > 32 > results[1]


def test_preset_outputs_before_any_edge():
    settings = Settings(preset_coarse=21, preset_fine=42, preset_tail=11)
    model = Control()
    out = model.cycle(IDLE, settings, preset_load=True)
    assert (out.coarse, out.fine, out.tail, out.en_bias, out.en_core) == (21, 42, 11, 1, 1)
    out = model.cycle(IDLE, settings)
    assert (out.coarse, out.fine, out.tail, out.en_bias) == (21, 42, 11, 1)


def test_dither_codes_sum_two_lfsrs():
    codes = control.dither_codes(4)
    assert all(0 <= code <= 14 for code in codes)
    model = Control()
    settings = Settings()
    model.cycle(IDLE, settings, rst_n=False)
    held = [model.cycle(IDLE, settings).dither for _ in range(RELEASE)]
    assert held == [0] * RELEASE
    assert [model.cycle(IDLE, settings).dither for _ in range(4)] == codes


def test_tdc_sample_reads_quadrant_and_count():
    # nq 8 codes: 13.5 codes is quadrant 1 with 2 codes set; 0 is quadrant 0 with 8
    assert tdc_sample(13.5 * 16, 128) == (0b0010, 0b11)
    assert tdc_sample(0, 128) == (0b0001, 0xFF)
    assert tdc_sample(4 * 128, 128) == tdc_sample(0, 128)
    assert control.bisect(control.clean_code(0b11011)) == 5


def test_garbled_inputs_fail():
    model = Control()
    with pytest.raises(ControlError):
        model.cycle((16, 0))
    with pytest.raises(ControlError):
        model.cycle((0, 1 << control.VERN_N))
    with pytest.raises(ControlError):
        Settings(gain_p=1 << 16)
    with pytest.raises(ControlError):
        Settings(set_quadrant=-1)
    with pytest.raises(ControlError):
        model.cycle(IDLE, settings={"gain_p": 1})
    with pytest.raises(ControlError):
        tdc_sample(0, 0)
    # the divider's edges, the register bus and Nq's nine bits
    for bad in (dict(div_edges=-1), dict(div_edges=8), dict(div_edges=1.5), dict(reg_wdata=256), dict(reg_addr=16)):
        with pytest.raises(ControlError):
            model.cycle(IDLE, **bad)
    assert Settings(cal_nq=511).cal_nq == 511
    with pytest.raises(ControlError):
        Settings(cal_nq=512)


def test_closed_loop_settles_on_the_set_point():
    # a phase-domain loop around the copy: a fine code adds capacitance, so K_v is -0.38 MHz
    # a code; the TDC is ideal at 10 ps, and a start 0.3 cycle ahead settles within a code
    fref, fosc, kv, step = 100e6, 3.2e9, -0.38e6, 10e-12
    nq16 = int(round(1 / fosc / 4 / step * 16))
    gain_p, gain_i = zloop.fixed_gains(zloop.ALPHA, zloop.RHO, nq16 / 16)
    settings = Settings(preset_fine=32, preset_integral=32 * 16, cal_nq=nq16, gain_p=gain_p, gain_i=gain_i)
    target = (settings.set_quadrant + 1) * nq16 - 16 * settings.set_count - 8
    phase = target + 0.3 * 4 * nq16
    model, fine, errors = Control(), 32, []
    for edge in range(300):
        out = model.cycle(tdc_sample(phase, nq16), settings, preset_load=edge < 2)
        errors.append((phase - target + 2 * nq16) % (4 * nq16) - 2 * nq16)
        fine = out.fine
        phase += (fine - 32) * kv / fref * 4 * nq16
    assert abs(errors[0]) > 0.25 * 4 * nq16
    assert np.max(np.abs(errors[-50:])) < 16
