"""The logic's calibration, lock, modes and hops: closed loops of control.py around the plant,
each replayed edge for edge through the RTL in Icarus."""
import numpy as np
import pytest

from bamquad import control, logic_plant, model
from bamquad.logic_cases import port_settings
from test_model import parameters
from test_rtl import Model, line, simulate

FIELD_NAMES = dict(coarse="preset_coarse", fine="preset_fine", integral="preset_integral", tail="preset_tail",
                   dither_gain="preset_dither_gain", nq="cal_nq", quadrant_set="set_quadrant",
                   count_set="set_count", gain_p="gain_p", gain_i="gain_i")


def bench_lines(lines):
    """The plant's stimulus in the logic bench's line format."""
    rows = []
    for item in lines:
        settings = item["settings"]
        given = {key: getattr(settings, name) for key, name in FIELD_NAMES.items()}
        rows.append(line(int(item["rst_n"]), int(item["preset_load"]), *item["sample"], address=item["reg_addr"],
                         div_edges=item["div_edges"], we=int(item["reg_we"]), wdata=item["reg_wdata"], **given))
    return rows


def against_rtl(lines, tmp_path):
    """Rows of the RTL for the stimulus, checked equal to the model's, edge for edge."""
    stimulus = [line(reset=0)] + bench_lines(lines)
    expected = Model().run(stimulus)
    got = simulate("tb_bamquad_ctrl", stimulus, tmp_path)
    for edge, (want, have) in enumerate(zip(expected, got)):
        assert have == want, f"edge {edge}: logic {have}, model {want}"
    return got[1:]


def cold(p, cycles=4200, events=None, **plant):
    logic = control.Control()
    lines, rows = logic_plant.run(logic_plant.Plant(p, divider=3.3, **plant), port_settings(p), cycles, events,
                                  logic=logic)
    return lines, rows, logic


def first(rows, test):
    return next((edge for edge, row in enumerate(rows) if test(row)), None)


# cold lock

def test_cold_lock_known_answer_and_rtl(tmp_path):
    # tt-like: K_v 0.445 MHz, 6.56 ps codes (Nq 11.91), band 14 locks at fine 30.3
    p = parameters()
    lines, rows, logic = cold(p)
    s = logic.state
    assert s.band == 14 and abs(s.fine16 - 16 * 30.3) <= 8
    assert abs(s.nq - 16 * p.nq) <= 0.05 * 16 * p.nq
    # the gains that the model's own normalisation gives at this K_v and Nq, within 5 %
    alpha, rho = p.gains()
    want = control.Settings  # noqa: F841 (names the format)
    gain_p = alpha / (4 * p.nq) * 2 ** 14
    assert s.gain_p == pytest.approx(gain_p, rel=0.05)
    assert s.gain_i == pytest.approx(rho / (4 * p.nq) * 2 ** 14, rel=0.06)
    # the coarse step of 16 MHz in fine codes of 0.445 MHz, four fraction bits
    assert s.hop_step == pytest.approx(16 * 16e6 / p.kv(14), rel=0.05)
    locked = first(rows, lambda row: row.lock)
    assert locked is not None and locked * model.TREF < 40e-6
    assert all(row.lock for row in rows[locked:])
    got = against_rtl(lines, tmp_path)
    assert [row[9] for row in got] == [row.lock for row in rows]


@pytest.mark.parametrize("lock, band", [(5.0, 13), (60.0, 15), (31.0, 14)])
def test_nearest_band_wins(lock, band):
    # lock codes near either end of the fine bank in band 14 move to the band whose code is nearer mid-scale
    p = parameters(lock=lock)
    _, rows, logic = cold(p)
    assert logic.state.band == band == p.band()
    assert abs(logic.state.fine16 / 16 - p.lock_code(band)) < 0.6
    assert rows[-1].lock


def test_cold_lock_at_ff_nq(tmp_path):
    # ff's 17.1 codes a quadrant, past the 8-bit field, with K_v 0.3 MHz
    p = parameters(step=model.TOSC / 4 / 17.1, kv=0.3e6)
    lines, rows, logic = cold(p)
    assert abs(logic.state.nq - 16 * 17.1) <= 0.04 * 16 * 17.1
    assert rows[-1].lock
    against_rtl(lines[:3600], tmp_path)


def test_midway_between_bands():
    # 3.2 GHz falls midway between bands 14 and 15 at mid fine: lock code 32 + half a band
    # step in fine codes, either band is within reach and the loop locks
    step = 16e6 / 0.445e6
    p = parameters(lock=32 + step / 2)
    _, rows, logic = cold(p)
    assert logic.state.band in (14, 15)
    assert abs(logic.state.fine16 / 16 - p.lock_code(logic.state.band)) < 0.6
    assert rows[-1].lock


@pytest.mark.parametrize("band", [-3, 36])
def test_band_search_that_cannot_succeed_fails(band, tmp_path):
    # every band too fast (3.2 GHz needs band 36) or too slow (band -3): a failure state with
    # its status bit, the bias alone on, and never a loop or a lock
    p = parameters(band=band, lock=32)
    lines, rows, logic = cold(p, cycles=3600)
    assert logic.state.seq == control.FAIL
    failed = first(rows, lambda row: row.reg_rdata & 0x20)
    assert failed is not None and failed * model.TREF < 30e-6
    assert not any(row.lock for row in rows) and not any(row.status & 1 for row in rows)
    assert rows[-1].en_bias and not rows[-1].en_core
    assert rows[-1].coarse in ((31,) if band > 0 else (0, 1))
    against_rtl(lines, tmp_path)


def test_no_lock_at_31_or_33():
    # a loop held at N = 31 or 33 with a small error never locks: the 4 us count reads 387
    # or 412, not 400 +- 1
    for ratio in (31, 33):
        p = parameters()
        logic = control.Control()
        plant = logic_plant.Plant(p, divider=1.0)
        settings = port_settings(p, preset_coarse=14, preset_fine=30, preset_integral=485,
                                 gain_p=0, gain_i=0, cal_nq=int(round(p.nq * 16)))
        plant.offset_hz = (ratio - 32) * model.FREF
        events = {2: dict(preset_load=True), 4: dict(preset_load=False)}
        _, rows = logic_plant.run(plant, settings, 1500, events, logic=logic)
        assert not any(row.lock for row in rows)
        assert logic.state.under == control.STREAK or logic.state.over > 0


# hops, modes and loss of lock

def test_slow_drift_hops_a_band_and_keeps_lock(tmp_path):
    # band 14 locked at fine 48, then the tank drifts up 2 kHz a reference cycle: the
    # integrator reaches 56 codes, the band moves up one and the code drops by the measured
    # step (35.7 codes) in the same cycle, with lock held throughout
    p = parameters(lock=48)
    lines, rows, logic = cold(p, cycles=6000, events={3700: dict(drift=2e3)})
    coarse = np.array([row.coarse for row in rows])
    fine = np.array([row.fine for row in rows])
    hops = np.nonzero(np.diff(coarse[3600:]))[0] + 3601
    assert len(hops) == 1 and coarse[hops[0] - 1] == 14 and coarse[hops[0]] == 15
    assert fine[hops[0] - 1] - fine[hops[0]] == pytest.approx(logic.state.hop_step / 16, abs=2)
    assert all(row.lock for row in rows[3600:])
    against_rtl(lines, tmp_path)


def standby_events(wake_edge, restart):
    return {3800: dict(reg_we=True, reg_addr=0, reg_wdata=2), wake_edge: dict(reg_we=True, reg_addr=0, reg_wdata=0,
                                                                               restart=restart)}


@pytest.mark.parametrize("restart", [-0.5, -0.25, 0.0, 0.25, 0.49])
def test_standby_relock_from_any_restart_phase(restart):
    # standby stops the oscillator with the codes and integrator kept; it restarts at any phase
    # within half a cycle, plus the 100 ps step, and relocks with the same band
    p = parameters()
    step = 100e-12 / model.TOSC
    lines, rows, logic = cold(p, cycles=5200, events=standby_events(4100, restart + step))
    standby = rows[3810]
    assert standby.en_bias and not standby.en_core and not standby.en_tdc and not standby.en_div
    assert (standby.coarse, abs(standby.fine - rows[3790].fine) <= 1) == (14, True)
    wake = first(rows[4100:], lambda row: row.status & 1)
    assert wake == logic.state.wake_wait + 2
    relocked = first(rows[4100:], lambda row: row.lock)
    assert relocked is not None and relocked * model.TREF < 10e-6
    assert rows[-1].coarse == 14 and rows[-1].lock


def test_standby_relock_in_rtl(tmp_path):
    lines, rows, logic = cold(parameters(), cycles=4700, events=standby_events(4100, 0.4 + 100e-12 / model.TOSC))
    against_rtl(lines, tmp_path)


def test_hold_freezes_the_codes(tmp_path):
    # hold from edge 3800 to 4000 while the tank drifts: the codes stay, the loop then
    # picks up from the set point
    p = parameters()
    events = {3800: dict(reg_we=True, reg_addr=0, reg_wdata=1), 3850: dict(offset_hz=0.5e6),
              4000: dict(reg_we=True, reg_addr=0, reg_wdata=0)}
    lines, rows, logic = cold(p, cycles=4500, events=events)
    held = {(row.coarse, row.fine) for row in rows[3802:4000]}
    assert len(held) == 1 and not any(row.status & 1 for row in rows[3802:4000])
    assert all(row.en_core and row.en_lane for row in rows[3802:4000])
    assert rows[3805].reg_rdata >> 6 == 1
    assert rows[-1].lock
    against_rtl(lines, tmp_path)


def test_loss_of_lock_and_relock(tmp_path):
    # a phase step of a third of a cycle holds the error over the threshold for more than 16
    # updates: lock drops, then returns after the loop has settled for 64 updates
    p = parameters()
    lines, rows, logic = cold(p, cycles=4600, events={3900: dict(restart=0.33)})
    assert rows[3899].lock
    lost = first(rows[3900:], lambda row: not row.lock)
    assert lost is not None and 16 <= lost <= 40
    back = first(rows[3900 + lost:], lambda row: row.lock)
    assert back is not None and back >= 64
    against_rtl(lines, tmp_path)


def test_preset_start_skips_the_calibration(tmp_path):
    # a preset from reset with lock codes, held past the two edges that the registers stay in
    # reset: every enable on from the first edge, straight to the loop with the ports' Nq and
    # gains, lock within 10 us
    p = parameters()
    alpha, rho = p.gains()
    settings = port_settings(p, preset_coarse=14, preset_fine=30, preset_integral=485, preset_tail=11,
                             gain_p=int(round(alpha / (4 * p.nq_logic) * 2 ** 14)),
                             gain_i=int(round(rho / (4 * p.nq_logic) * 2 ** 14)))
    logic = control.Control()
    events = {0: dict(preset_load=True), 4: dict(preset_load=False)}
    lines, rows = logic_plant.run(logic_plant.Plant(p, divider=3.3, phase=0.2), settings, 1200, events, logic=logic)
    assert all(row.en_bias and row.en_core and row.en_tdc and row.en_div and row.en_lane for row in rows)
    assert all(row.coarse == 14 and row.tail == 11 for row in rows)
    assert logic.state.nq == settings.cal_nq
    locked = first(rows, lambda row: row.lock)
    assert locked is not None and locked * model.TREF < 10e-6
    against_rtl(lines, tmp_path)


def test_bubble_codes_and_a_skewed_quadrant():
    # a bubble in every seventh code and quadrant 1 wider by 1 % of a cycle (3.6 degrees):
    # Nq stays within 5 % and the loop locks
    p = parameters()
    _, rows, logic = cold(p, bubble_every=7, skew=0.01)
    assert abs(logic.state.nq - 16 * p.nq) <= 0.05 * 16 * p.nq
    assert logic.state.band == 14 and rows[-1].lock


def test_register_writes_and_readback(tmp_path):
    p = parameters()
    events = {3900: dict(reg_we=True, reg_addr=3, reg_wdata=13), 3901: dict(reg_addr=9, reg_we=True, reg_wdata=5),
              3902: dict(reg_addr=4), 3903: dict(reg_addr=13), 3904: dict(reg_addr=11), 3905: dict(reg_addr=1),
              3906: dict(reg_addr=0)}
    lines, rows, logic = cold(p, cycles=3910, events=events)
    assert rows[3900].tail == 13 and logic.state.threshold == 5
    assert rows[3902].reg_rdata == logic.state.nq >> 1
    assert rows[3903].reg_rdata == 14 and rows[3904].reg_rdata == control.LOOP
    assert rows[3905].reg_rdata == rows[3905].coarse
    assert rows[3906].reg_rdata & 0x3F == (rows[3906].lock << 4) | rows[3906].status
    against_rtl(lines, tmp_path)
