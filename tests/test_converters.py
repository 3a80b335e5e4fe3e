import numpy as np
import pytest

from bamquad import converters, spice, waves
from test_blocks import trapezoid

PERIOD = 312.5e-12
VDD = 1.8


def clock(cycles=12, high=PERIOD / 2, delay=50e-12):
    return trapezoid(PERIOD, high, rise=40e-12, fall=40e-12, cycles=cycles, delay=delay, vdd=VDD)


# full-swing rises

def test_every_full_rise_of_a_clock_is_found_at_its_high_level():
    time, value = clock()
    rises = converters.full_rises(time, value, VDD)
    assert rises.size == 12
    # 80 % of a 40 ps ramp that starts 50 ps in
    assert rises[0] == pytest.approx(50e-12 + 32e-12, abs=0.5e-12)
    assert np.diff(rises) == pytest.approx(np.full(11, PERIOD), abs=0.5e-12)


def test_a_clock_short_of_both_levels_has_no_full_rise():
    time, value = clock()
    small = 0.5 + value * (0.8 / VDD)
    assert converters.full_rises(time, small, VDD).size == 0


def test_a_rise_that_never_fell_under_the_low_level_counts_once():
    time, value = clock(cycles=4)
    # the second cycle falls only to half the supply, so the third rises from there
    shallow_part = (time > 50e-12 + 1.25 * PERIOD) & (time < 50e-12 + 2.25 * PERIOD)
    shallow = np.where(shallow_part, np.maximum(value, 0.5 * VDD), value)
    assert converters.full_rises(time, shallow, VDD).size == 3


# gaps

def test_gap_of_a_steady_clock_is_one_period_and_a_missing_edge_makes_two():
    time, value = clock()
    rises = converters.full_rises(time, value, VDD)
    steady = converters.longest_gap(rises, time[0], time[-1], PERIOD)
    assert steady == pytest.approx(1.0, abs=0.02)
    assert converters.longest_gap(np.delete(rises, 5), time[0], time[-1], PERIOD) == pytest.approx(2.0, abs=0.02)


def test_gap_counts_the_window_ends():
    rises = np.array([1.0, 2.0, 3.0])
    assert converters.longest_gap(rises, 0.0, 10.0, 1.0) == pytest.approx(7.0)
    assert converters.longest_gap(np.array([]), 0.0, 10.0, 2.0) == pytest.approx(5.0)
    with pytest.raises(waves.WaveformError):
        converters.longest_gap(rises, 5.0, 5.0, 1.0)


# duty

def test_duty_error_of_known_clocks_and_their_complements():
    for share, error in ((0.5, 0.0), (0.4, 10.0), (0.56, 6.0)):
        time, value = clock(high=share * PERIOD)
        assert converters.duty_error(time, value, VDD) == pytest.approx(error, abs=0.3)
        assert converters.duty_error(time, VDD - value, VDD) == pytest.approx(error, abs=0.3)


def test_duty_error_is_exact_when_the_samples_fall_alike_in_every_cycle():
    # 50 samples a period, as the bench's 6.25 ps points at 3.2 GHz, with edges between samples
    time = np.arange(0, 12 * PERIOD, PERIOD / 50)
    # a high time of 27.5 samples, so that counting samples over the level reads 4 or 6 %
    for delay in (0.5e-12, 3e-12):
        _, value = trapezoid(PERIOD, 0.55 * PERIOD, rise=40e-12, fall=40e-12, time=time, delay=delay, vdd=VDD)
        assert converters.duty_error(time, value, VDD) == pytest.approx(5.0, abs=0.05)


def test_time_above_a_level_of_known_ramps():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 2.0, 0.0])
    # over 1 from 0.5 to 2.5
    assert converters.time_above(time, value, 1.0) == pytest.approx(2.0)
    assert converters.time_above(time, 2.0 - value, 1.0) == pytest.approx(1.0)


def test_a_stuck_clock_reads_fifty():
    time = np.linspace(0, 5e-9, 1001)
    assert converters.duty_error(time, np.full_like(time, 1.7), VDD) == pytest.approx(50)
    assert converters.duty_error(time, np.full_like(time, 0.1), VDD) == pytest.approx(50)


# groups

def test_group_takes_the_worst_output_in_either_order():
    time, even = clock()
    _, late = clock(high=0.45 * PERIOD)
    _, small = clock()
    small = 0.2 + small * 0.8
    for outputs in ((even, late, small), (small, late, even)):
        found = converters.group_figures(time, outputs, VDD, PERIOD, "lane")
        assert found["lane_duty_error_pct"] == pytest.approx(5.0, abs=0.3)
        assert found["lane_swing_pct"] == pytest.approx(80.0, abs=0.1)
        assert found["lane_edges"] == 12
        assert found["lane_gap_periods"] == pytest.approx(1.0, abs=0.05)


def bench_data(stop=converters.STOP, lane=None):
    time = np.arange(0, stop, 1e-12)
    tank = 0.2 * np.sin(2 * np.pi * time / PERIOD)
    _, value = trapezoid(PERIOD, PERIOD / 2, rise=40e-12, fall=40e-12, time=time, vdd=VDD)
    data = {"time": time, "tank_i": tank, "tank_q": 0.9 * tank, "lane_ip": 1.5 + 0.5 * tank,
            "lane_in": 1.5 - 0.5 * tank, "div_out": np.zeros_like(time), "supply": np.zeros_like(time)}
    for name in converters.LANES + converters.PHASES:
        data[name] = value
    if lane is not None:
        data["ckq"] = lane
    return data


def test_bench_figures_from_a_known_run():
    found = converters.figures(bench_data(), VDD)
    assert found["f_osc_ghz"] == pytest.approx(3.2, rel=1e-3)
    assert found["tank_v"] == pytest.approx(0.2, abs=1e-3)
    assert found["lane_gap_periods"] == pytest.approx(1.0, abs=0.05)
    assert found["tdc_swing_pct"] == pytest.approx(100.0, abs=0.1)
    assert found["lane_edges"] == found["tank_cycles"]


def test_bench_figures_see_a_lane_clock_at_half_the_rate():
    time = np.arange(0, converters.STOP, 1e-12)
    _, halved = trapezoid(2 * PERIOD, PERIOD, rise=40e-12, fall=40e-12, time=time, vdd=VDD)
    found = converters.figures(bench_data(lane=halved), VDD)
    assert found["lane_gap_periods"] == pytest.approx(2.0, abs=0.05)
    assert found["tdc_gap_periods"] == pytest.approx(1.0, abs=0.05)


def test_bench_figures_fail_on_a_run_that_stopped_early():
    with pytest.raises(waves.WaveformError):
        converters.figures(bench_data(stop=15e-9), VDD)


def test_bench_figures_fail_without_a_tank():
    data = bench_data()
    data["tank_i"] = np.zeros_like(data["time"])
    with pytest.raises(waves.WaveformError):
        converters.figures(data, VDD)


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "converters.dat", converters.COLUMNS)


# deck

def test_deck_fills_the_corner_and_the_coarse_bits():
    corner = {"name": "ss", "vdd": 1.71, "header": "h.spice", "netlist": "n.spice"}
    text = converters.deck(corner, 5)
    assert "$" not in text
    assert ".include h.spice" in text and ".include n.spice" in text
    assert "vdd vdd 0 1.71" in text
    # coarse 5 is c4..c0 = 00101, fine 32 and tail 8 follow
    assert "xchip 0 ref 0 0 high 0 high high 0 0 0 0 0 high 0 0 0 high high high high high" in text
    assert f"tran 6.25p {converters.STOP:g} " in text


def test_every_corner_has_a_band_within_the_coarse_bank():
    assert set(converters.BAND) == {"tt", "ss", "ff"}
    assert all(0 <= code < 32 for code in converters.BAND.values())
