import numpy as np
import pytest

from bamquad import behavioural as bl

TOSC = 312.5e-12


def test_wrap():
    assert bl.wrap([0.0, 149.0, 160.0, -160.0, 312.5], 312.5) == pytest.approx([0, 149, -152.5, 152.5, 0])


def test_settle_cycles_both_orders():
    assert bl.settle_cycles([50, 20, 5, 12, 3, 2], tail=2) == 4
    assert bl.settle_cycles([2, 3, 12, 5, 20, 50], tail=2) == 6
    assert bl.settle_cycles([1, -2, 3], tail=2) == 0
    assert bl.settle_cycles([-11, 0, 0], tail=2) == 1


def test_settle_cycles_need_a_quiet_tail():
    deviation = np.r_[np.full(50, 20.0), np.full(9, 1.0)]
    assert bl.settle_cycles(deviation) == 59
    assert bl.settle_cycles(np.r_[deviation, 1.0]) == 50
    with pytest.raises(bl.MeasurementError):
        bl.settle_cycles([])


def test_loop_figures_known_answer():
    # starts 110 ps early, rings down to a 4 ps offset with a 1 ps square wave on it
    target = 200.0
    errors = np.full(60, target + 4.0)
    errors[0] = target - 110.0
    errors[1:20] = target + np.linspace(-80, 20, 19)
    errors[30:] += np.where(np.arange(30) % 2, 1.0, -1.0)
    figures = bl.loop_figures(errors, target, 312.5)
    assert figures["start_error_ps"] == pytest.approx(114.0)
    assert figures["lock_error_ps"] == pytest.approx(1.0)
    assert figures["lock_error_raw_ps"] == pytest.approx(5.0)
    assert figures["hold_offset_ps"] == pytest.approx(4.0)
    assert figures["hold_sigma_ps"] == pytest.approx(1.0)
    assert figures["settle_cycles"] == 20
    # a hold offset over the limit is caught only by the raw figures
    shifted = bl.loop_figures(errors + 12.0, target, 312.5)
    assert shifted["lock_error_ps"] == pytest.approx(1.0)
    assert shifted["lock_error_raw_ps"] == pytest.approx(17.0)
    assert shifted["settle_cycles"] == 60


def test_loop_figures_wrap_across_the_cycle():
    # an error just past a whole cycle reads as a small one
    errors = np.full(40, 200.0 + 312.5 - 1.0)
    errors[:5] = 200.0 + 120.0
    figures = bl.loop_figures(errors, 200.0, 312.5)
    assert figures["hold_offset_ps"] == pytest.approx(-1.0)
    assert figures["start_error_ps"] == pytest.approx(121.0)


def test_loop_figures_reject_short_or_garbled_input():
    with pytest.raises(bl.MeasurementError):
        bl.loop_figures(np.zeros(30), 0.0, 312.5)
    errors = np.zeros(60)
    errors[3] = np.nan
    with pytest.raises(bl.MeasurementError):
        bl.loop_figures(errors, 0.0, 312.5)


def test_sample_at():
    time = np.array([0.0, 1.0, 2.0])
    assert bl.sample_at(time, [0.0, 10.0, 30.0], [0.5, 1.5]) == pytest.approx([5.0, 20.0])
    with pytest.raises(bl.MeasurementError):
        bl.sample_at(time, [0.0, 10.0, 30.0], [2.5])


def test_dominant_frequency():
    cycles = np.arange(64)
    line = 0.9 * np.sin(2 * np.pi * 15.625e6 * cycles / 100e6) + 0.2 * np.sin(2 * np.pi * 3.125e6 * cycles / 100e6)
    assert bl.dominant_frequency(line, 100e6) == pytest.approx(15.625e6)
    with pytest.raises(bl.MeasurementError):
        bl.dominant_frequency(np.ones(64), 100e6)


def test_fixed_point_fields():
    assert bl.fixed(7.8125, 8) == 125
    assert bl.fixed(-1.5, 8, signed=True) == 232
    assert bl.fixed(33, 6, 0) == 33
    with pytest.raises(bl.MeasurementError):
        bl.fixed(64, 6, 0)
    with pytest.raises(bl.MeasurementError):
        bl.fixed(-1, 8)
    with pytest.raises(bl.MeasurementError):
        bl.fixed(8.0, 8, signed=True)


def test_set_point_on_a_code_boundary():
    # quadrant 1 of 125 sixteenths with a seam of -1.5 codes reads 274 - 16 c; mid-quadrant
    # is 187.5, and the boundary of counts 5 and 6 lies at 186
    count, boundary = bl.set_point(125, -24, 1, 10e-12, -15e-12, TOSC)
    assert count == 5
    assert boundary == pytest.approx(0.356)
    assert bl.set_point(125, -24, 2, 10e-12, -15e-12, TOSC) == (5, pytest.approx(0.606))
    with pytest.raises(bl.MeasurementError):
        bl.set_point(125, -24, 4, 10e-12, -15e-12, TOSC)


def test_presets_of_the_default_loop():
    values = bl.presets(bl.Loop())
    assert values["cal_nq"] == 125
    assert (values["set_quadrant"], values["set_count"]) == (1, 5)
    assert (values["gain_p"], values["gain_i"]) == (10748, 184)
    assert values["preset_integral"] == 33 * 16
    assert values["preset_dither_gain"] == 0
    assert bl.presets(bl.Loop(dither_gain=-0.5))["preset_dither_gain"] == 1024 - 64
    with pytest.raises(bl.MeasurementError):
        bl.presets(bl.Loop(dither_gain=4.0))


def test_stop_rule_known_answer():
    # 120 ps off, then 2 ps about the set point from cycle 20: the window of 30 closes at 50
    target = 200.0
    errors = np.full(80, target + 2.0)
    errors[:20] = target + np.linspace(120, 40, 20)
    errors[20:] += np.where(np.arange(60) % 2, 1.0, -1.0)
    assert bl.stop_cycle(errors, target, 312.5) == 50
    # the same hold 4 ps off the set point never meets the rule, nor a drift of 0.2 ps a
    # cycle, whose halves differ by 3 ps
    assert bl.stop_cycle(errors + 2.0, target, 312.5) is None
    drift = np.r_[errors[:20], target + 0.2 * (np.arange(60) - 30)]
    assert bl.stop_cycle(drift, target, 312.5) is None
    with pytest.raises(bl.MeasurementError):
        bl.stop_cycle(errors[:10], target, 312.5)


def test_vector_nodes_msb_first():
    layout = {"a": [("x", 0, 2), ("y", 30, 1)], "b": [("k", 4, 3)]}
    nodes = bl.vector_nodes(layout, {"x": "dx", "y": "dy"}, {"k": 0b101}, ("lo", "hi"), lambda port, bit: "nc")
    assert len(nodes) == 64
    assert nodes[0] == "nc" and nodes[1] == "dy"
    assert nodes[30:32] == ["dx1", "dx0"]
    assert nodes[32 + 31 - 6:32 + 31 - 3] == ["hi", "lo", "hi"]


def test_vector_nodes_reject_overlap_and_unknown_fields():
    with pytest.raises(bl.MeasurementError):
        bl.vector_nodes({"a": [("x", 0, 4), ("y", 3, 1)]}, {"x": "dx", "y": "dy"}, {}, ("lo", "hi"), str)
    with pytest.raises(bl.MeasurementError):
        bl.vector_nodes({"a": [("x", 0, 4)]}, {}, {}, ("lo", "hi"), str)
    with pytest.raises(bl.MeasurementError):
        bl.vector_nodes({"a": [("x", 30, 4)]}, {"x": "dx"}, {}, ("lo", "hi"), str)


def test_deck_wires_every_vector_bit():
    text = bl.deck(bl.Loop())
    line = next(row for row in text.splitlines() if row.startswith("alogic"))
    inputs, outputs = line.split("] [")
    assert len(inputs.split("[")[1].split()) == 4 * 32
    assert len(outputs.split("]")[0].split()) == 32
    assert str(bl.LIBRARY) in text
    assert "dd3" in outputs


def test_measure_on_a_synthetic_record():
    loop = bl.Loop(cycles=40)
    time = np.arange(0, 405e-9, 1e-12)
    ref = np.where((time - 1e-9) % 10e-9 < 5e-9, 1.8, 0.0) * (time >= 1e-9)
    # the oscillator phase at each edge moves from 0.70 to 0.36 cycles
    delay = np.interp(time, [0, 1e-9, 101e-9, 405e-9], [0.70, 0.70, 0.36, 0.36]) * TOSC
    swing = np.sin(2 * np.pi * (time - 1e-9 + delay) / TOSC)
    record = {"time": time, "ref": ref, "ip": swing / 2, "in": -swing / 2, "fcode": np.full(time.size, 33.0)}
    figures, errors, fine = bl.measure(record, loop, 0.64 * TOSC)
    assert errors[0] == pytest.approx((1 - 0.70) * TOSC, abs=1e-12)
    assert figures["start_error_ps"] == pytest.approx(0.34 * TOSC * 1e12, abs=1.0)
    assert figures["lock_error_raw_ps"] < 1.0
    assert fine[5] == 33.0


def test_inputs_follow_the_cosim_port_map():
    # every field of the d_cosim vectors sits where cosim_top.sv wires it, Nq in d_in2[8:0]
    import re
    from pathlib import Path
    text = (Path(__file__).resolve().parents[1] / "rtl" / "cosim_top.sv").read_text()
    wired = {}
    for name, port, high, low in re.findall(r"\.(\w+)\s*\((d_in\d)\[(\d+)(?::(\d+))?\]\)", text):
        low = int(low) if low else int(high)
        wired[name] = (port, low, int(high) - low + 1)
    vern = re.search(r"\.tdc_vern\s*\((d_in\d)\[(\d+) \+: VERN_N\]\)", text)
    wired["tdc_vern"] = (vern.group(1), int(vern.group(2)), bl.VERN_N)
    mapped = {name: (port, low, width) for port, fields in bl.INPUTS.items() for name, low, width in fields}
    assert mapped == wired
    assert mapped["cal_nq"] == ("d_in2", 0, 9)
    assert mapped["preset_dither_gain"] == ("d_in2", 16, 10)


def test_presets_hold_the_nq_of_ff():
    # 17.1 vernier codes a quadrant, 274 sixteenths, past an 8-bit field's 15.94
    assert bl.fixed(17.1, 9) == 274
    assert bl.fixed(511 / 16, 9) == 511
    with pytest.raises(bl.MeasurementError):
        bl.fixed(17.1, 8)
    with pytest.raises(bl.MeasurementError):
        bl.fixed(32.0, 9)


def test_window_drive_opens_before_each_edge_and_skips_an_edge_too_early():
    lines = bl.window_drive(0.3e-9, 10e-9, 1.8)
    window = next(line for line in lines if line.startswith("vwindow")).split("(")[1].split()
    hold = next(line for line in lines if line.startswith("vstepwindow")).split("(")[1].split()
    # the first edge comes sooner than the lead after t=0, so the first window is the second edge's
    assert float(window[2]) == pytest.approx(10.3e-9 - bl.WINDOW_LEAD)
    assert float(window[5]) + bl.WINDOW_EDGE == pytest.approx(bl.WINDOW_LEAD + bl.WINDOW_LAG)
    assert float(window[6].rstrip(")")) == pytest.approx(10e-9)
    # the step hold belongs to the same edge, opens later and closes after the window
    assert float(hold[2]) == pytest.approx(10.3e-9 - bl.HOLD_LEAD)
    assert float(hold[5]) + bl.WINDOW_EDGE == pytest.approx(bl.HOLD_LEAD + bl.STEP_LAG)
    assert float(hold[6].rstrip(")")) == pytest.approx(10e-9)
    assert bl.HOLD_LEAD < bl.WINDOW_LEAD and bl.STEP_LAG > bl.WINDOW_LAG
    late = next(line for line in bl.window_drive(5e-9, 10e-9, 1.8) if line.startswith("vwindow"))
    assert float(late.split("(")[1].split()[2]) == pytest.approx(5e-9 - bl.WINDOW_LEAD)


def test_window_drive_holds_the_step_with_sines_a_third_of_a_cycle_apart():
    holds = [line for line in bl.window_drive(5e-9, 10e-9, 1.8) if line.startswith("bstephold")]
    assert len(holds) == bl.STEP_HOLD_PHASES == 3
    phases = sorted(float(line.split("time + ")[1].rstrip(")")) for line in holds)
    assert np.diff(phases) == pytest.approx([2 * np.pi / 3] * 2)
    assert all(f"{bl.STEP_HOLD_FREQUENCY:g}" in line and "v(stepwindow)" in line for line in holds)


def test_window_drive_refuses_a_reference_too_fast_for_the_window():
    with pytest.raises(bl.MeasurementError, match="does not close"):
        bl.window_drive(5e-9, bl.WINDOW_LEAD + bl.WINDOW_LAG, 1.8)
    with pytest.raises(bl.MeasurementError, match="does not close"):
        bl.window_drive(5e-9, bl.HOLD_LEAD + bl.STEP_LAG, 1.8)
