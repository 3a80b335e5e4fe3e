import numpy as np
import pytest

from bamquad import blocks, spice, waves

STEP = 0.5e-12


def trapezoid(period, high, rise, fall, cycles=6, delay=50e-12, vdd=1.8, time=None):
    """Square wave from 0 to vdd whose edges are straight ramps of the given 0-100 % times."""
    if time is None:
        time = np.arange(0, cycles * period, STEP)
    phase = (time - delay) % period
    value = np.select(
        [phase < rise, phase < high, phase < high + fall],
        [phase / rise, np.ones_like(phase), 1 - (phase - high) / fall],
        np.zeros_like(phase))
    return time, vdd * value


def write_wrdata(path, time, *columns):
    table = np.column_stack([item for column in columns for item in (time, column)])
    np.savetxt(path, table)


# edges

def test_rise_and_fall_of_known_ramps():
    time, value = trapezoid(312.5e-12, 150e-12, rise=50e-12, fall=100e-12)
    rise, fall = blocks.edge_times(time, value, 0.36, 1.44)
    assert rise == pytest.approx(30e-12, abs=0.2e-12)
    assert fall == pytest.approx(60e-12, abs=0.2e-12)


def test_inverted_wave_swaps_rise_and_fall():
    time, value = trapezoid(312.5e-12, 150e-12, rise=50e-12, fall=100e-12)
    rise, fall = blocks.edge_times(time, 1.8 - value, 0.36, 1.44)
    assert rise == pytest.approx(60e-12, abs=0.2e-12)
    assert fall == pytest.approx(30e-12, abs=0.2e-12)


def test_edge_that_stops_short_of_the_high_level_is_not_counted():
    time, value = trapezoid(1e-9, 0.5e-9, rise=100e-12, fall=100e-12, cycles=3)
    clipped = np.minimum(value, 1.0)
    with pytest.raises(waves.WaveformError):
        blocks.edge_times(time, clipped, 0.36, 1.44)


def test_slowest_edge_is_taken_from_either_output():
    time, slow = trapezoid(312.5e-12, 150e-12, rise=60e-12, fall=40e-12)
    _, fast = trapezoid(312.5e-12, 150e-12, rise=30e-12, fall=20e-12)
    for outputs in ((slow, fast), (fast, slow)):
        figures = blocks.converter_figures(time, outputs, 1.8, "lane")
        assert figures["lane_rise_ps"] == pytest.approx(36, abs=0.2)
        assert figures["lane_fall_ps"] == pytest.approx(24, abs=0.2)


# duty

def test_duty_of_a_known_wave_and_its_complement():
    time, value = trapezoid(312.5e-12, 0.3 * 312.5e-12, rise=20e-12, fall=20e-12)
    assert blocks.duty_cycles(time, value, 0.9) == pytest.approx(0.3, abs=1e-3)
    assert blocks.duty_cycles(time, 1.8 - value, 0.9) == pytest.approx(0.7, abs=1e-3)


def test_duty_reads_unequal_edges_at_the_middle():
    # a slow fall holds the wave above half way for half the fall time
    time, value = trapezoid(1e-9, 0.4e-9, rise=10e-12, fall=200e-12)
    expected = (0.4e-9 - 5e-12 + 100e-12) / 1e-9
    assert blocks.duty_cycles(time, value, 0.9) == pytest.approx(expected, abs=1e-3)


def test_duty_with_a_glitch_fails():
    time, value = trapezoid(1e-9, 0.5e-9, rise=20e-12, fall=20e-12, cycles=3)
    value[(time > 1.7e-9) & (time < 1.72e-9)] = 1.8
    with pytest.raises(waves.WaveformError):
        blocks.duty_cycles(time, value, 0.9)


# delays

def test_rising_and_falling_delays_apart():
    period = 1e-9
    time, source = trapezoid(period, 0.5e-9, rise=100e-12, fall=100e-12, delay=50e-12)
    # output rises 40 ps and falls 70 ps after the input, with sharp edges
    _, late_rise = trapezoid(period, 0.5e-9, rise=10e-12, fall=10e-12, delay=50e-12 + 40e-12 + 45e-12)
    _, late_fall = trapezoid(period, 0.5e-9 + 30e-12, rise=10e-12, fall=10e-12, delay=50e-12 + 40e-12 + 45e-12)
    output = np.where(((time - 135e-12) % period) < 0.25e-9, late_rise, late_fall)
    rise = blocks.delays(time, source, output, 0.9, 0.9, "rise")
    fall = blocks.delays(time, source, output, 0.9, 0.9, "fall")
    assert rise == pytest.approx(40e-12, abs=0.5e-12)
    assert fall == pytest.approx(70e-12, abs=0.5e-12)


# load power

def test_charging_power_of_a_known_capacitor():
    period, capacitance = 312.5e-12, 231e-15
    time, value = trapezoid(period, 140e-12, rise=30e-12, fall=45e-12, cycles=4, delay=0.0)
    current = capacitance * np.gradient(value, time)
    power = blocks.charging_power(time, current, 1.8)
    assert power == pytest.approx(capacitance * 1.8 ** 2 / period, rel=0.01)


def test_charging_power_counts_the_inflow_only():
    # 2 fC in and 1 fC out each nanosecond: only the inflow comes from the supply
    time = np.arange(0, 4e-9, 1e-12)
    phase = time % 1e-9
    current = np.where(phase < 100e-12, 20e-6, 0.0) - np.where((phase >= 500e-12) & (phase < 600e-12), 10e-6, 0.0)
    assert blocks.charging_power(time, current, 1.8) == pytest.approx(1.8 * 2e-15 / 1e-9, rel=0.01)
    assert blocks.charging_power(time, -current, 1.8) == pytest.approx(1.8 * 1e-15 / 1e-9, rel=0.01)


# division

def test_count_of_32_per_output_cycle():
    time = np.arange(0, 30e-9, 1e-12)
    fast = np.sin(2 * np.pi * 3.2e9 * time)
    _, slow = trapezoid(10e-9, 5e-9, rise=50e-12, fall=50e-12, delay=1e-9, time=time)
    counts = blocks.cycle_counts(time, fast, slow, 0.0, 0.9)
    assert list(counts) == [32, 32]


def test_count_catches_a_divide_by_16():
    time = np.arange(0, 30e-9, 1e-12)
    fast = np.sin(2 * np.pi * 1.6e9 * time)
    _, slow = trapezoid(10e-9, 5e-9, rise=50e-12, fall=50e-12, delay=1e-9, time=time)
    counts = blocks.cycle_counts(time, fast, slow, 0.0, 0.9)
    assert list(counts) == [16, 16]


# bad input

@pytest.mark.parametrize("measure", [
    lambda t, v: blocks.edge_times(t, v, 0.36, 1.44),
    lambda t, v: blocks.duty_cycles(t, v, 0.9),
    lambda t, v: blocks.cycle_counts(t, v, v, 0.9, 0.9),
    lambda t, v: blocks.charging_power(t, v, 1.8),
])
def test_not_a_number_fails(measure):
    time, value = trapezoid(1e-9, 0.5e-9, rise=20e-12, fall=20e-12, cycles=3)
    value[100] = np.nan
    with pytest.raises(waves.WaveformError):
        measure(time, value)


def test_flat_or_short_or_unequal_input_fails():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(waves.WaveformError):
        blocks.duty_cycles(time, np.full(100, 0.9), 0.5)
    with pytest.raises(waves.WaveformError):
        blocks.edge_times(time[:1], time[:1], 0.36, 1.44)
    with pytest.raises(waves.WaveformError):
        blocks.duty_cycles(time, time[:50], 0.5)
    with pytest.raises(waves.WaveformError):
        blocks.edge_times(time, time, 1.44, 0.36)


# figures from a written run

def test_divider_figures_from_a_run_file(tmp_path):
    time = np.arange(0, 52e-9, 1e-12)
    tank = 0.5 * np.sin(2 * np.pi * 3.2e9 * time)
    _, out = trapezoid(10e-9, 5e-9, rise=50e-12, fall=50e-12, delay=2e-9, time=time)
    supply = np.full(time.size, -1e-3)
    # the fast chain divides by 16 here, so that its columns cannot pass for the other's
    fast_tank = 0.2 * np.sin(2 * np.pi * 3.6e9 * time)
    _, fast_out = trapezoid(16 / 3.6e9, 8 / 3.6e9, rise=50e-12, fall=50e-12, delay=1e-9, time=time)
    write_wrdata(tmp_path / "divider.dat", time, 1.8 + tank, 1.8 - tank, out, supply,
                 1.8 + fast_tank, 1.8 - fast_tank, fast_out)
    figures = blocks.divider_figures("", tmp_path, "tt")
    assert figures["divider_ratio_min"] == figures["divider_ratio_max"] == 32
    assert figures["divider_fast_ratio_min"] == figures["divider_fast_ratio_max"] == 16
    assert figures["divider_out_mhz"] == pytest.approx(100, rel=1e-4)
    assert figures["divider_mw"] == pytest.approx(1.8, rel=1e-3)


def test_divider_that_stops_fails(tmp_path):
    time = np.arange(0, 52e-9, 1e-12)
    tank = 0.5 * np.sin(2 * np.pi * 3.2e9 * time)
    _, out = trapezoid(10e-9, 5e-9, rise=50e-12, fall=50e-12, delay=2e-9, time=time)
    out[time > 25e-9] = 0.0
    supply = np.full(time.size, -1e-3)
    write_wrdata(tmp_path / "divider.dat", time, 1.8 + tank, 1.8 - tank, out, supply, 1.8 + tank, 1.8 - tank, out)
    with pytest.raises(waves.WaveformError):
        blocks.divider_figures("", tmp_path, "tt")


def test_divider_figures_from_a_cut_file_fail(tmp_path):
    (tmp_path / "divider.dat").write_text("0 1.8 0 1.8\n1e-12 1.8 1e-12\n")
    with pytest.raises(spice.SimulationError):
        blocks.divider_figures("", tmp_path, "tt")


def test_cml2cmos_figures_from_a_run_file(tmp_path):
    period, capacitance = 1 / blocks.F_VCO, 240e-15
    time = np.arange(0, blocks.CML2CMOS_STOP, 0.5e-12)
    _, out = trapezoid(period, 0.55 * period, rise=30e-12, fall=40e-12, delay=100e-12, time=time)
    _, outb = trapezoid(period, 0.45 * period, rise=30e-12, fall=40e-12, delay=100e-12 + 0.55 * period, time=time)
    _, weak = trapezoid(period, 0.5 * period, rise=45e-12, fall=45e-12, delay=100e-12, time=time)
    # the input crosses zero 120 ps ahead of the output's rising crossing
    crossing = 100e-12 + 15e-12 - 120e-12
    cml = 0.5 * np.sin(2 * np.pi * blocks.F_VCO * (time - crossing))
    supply = np.full(time.size, -5e-3)
    load = capacitance * np.gradient(out, time)
    # the complement carries half the load, so that the two load columns cannot pass for one another
    loadb = 0.5 * capacitance * np.gradient(outb, time)
    write_wrdata(tmp_path / "cml2cmos.dat", time, out, outb, weak, 1.8 - weak, supply, cml, load, loadb)
    figures = blocks.cml2cmos_figures("", tmp_path, "tt")
    assert figures["cml2cmos_mw"] == pytest.approx(9.0, rel=1e-3)
    assert figures["cml2cmos_load_mw"] == pytest.approx(1.5 * capacitance * 1.8 ** 2 / period * 1e3, rel=0.02)
    assert figures["cml2cmos_rise_ps"] == pytest.approx(18, abs=0.3)
    assert figures["cml2cmos_fall_ps"] == pytest.approx(24, abs=0.3)
    assert figures["cml2cmos_duty_pct"] == pytest.approx(55 + 0.5 * (40 - 30) / (period * 1e12) * 100, abs=0.1)
    assert figures["cml2cmos_dutyb_pct"] == pytest.approx(45 + 0.5 * (40 - 30) / (period * 1e12) * 100, abs=0.1)
    assert figures["cml2cmos_delay_ps"] == pytest.approx(120, abs=0.5)


def test_cml2cmos_figures_without_the_load_columns_fail(tmp_path):
    time = np.arange(0, blocks.CML2CMOS_STOP, 1e-12)
    _, out = trapezoid(1 / blocks.F_VCO, 0.5 / blocks.F_VCO, rise=30e-12, fall=30e-12, time=time)
    write_wrdata(tmp_path / "cml2cmos.dat", time, out, 1.8 - out, out, 1.8 - out, np.full(time.size, -5e-3), out - 0.9)
    with pytest.raises(spice.SimulationError):
        blocks.cml2cmos_figures("", tmp_path, "tt")


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        blocks.cml2cmos_figures("", tmp_path, "tt")


# corners

def test_slow_corner_moves_the_passives_high():
    text = blocks.header("ss")
    assert "parameters_fet_ss" in text and "res_high__cap_high" in text and "parameters_cap_high" in text
    assert "res_nom" not in text and ".temp 125" in text and "vdd=1.71" in text


def test_fast_corner_moves_the_passives_low():
    text = blocks.header("ff")
    assert "parameters_fet_ff" in text and "res_low__cap_low" in text and ".temp -40" in text


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        blocks.header("nokit")
