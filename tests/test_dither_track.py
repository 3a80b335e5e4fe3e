import numpy as np
import pytest

from bamquad import dither_track as track

VDD = 1.8
TIME = np.linspace(0, 2e-9, 40001)


def edge(at, rising, width=20e-12):
    level = np.clip((TIME - at) / width + 0.5, 0, 1)
    return VDD * (level if rising else 1 - level)


def line_waves(line, launch, rise, fall, stages=track.LAST):
    """Both rails of a vernier line launched rising on its plain rail, with stage delays rise and fall
    for stages whose output rises and falls."""
    waves = {}
    for rail in track.rail_nodes(line):
        at = launch
        for k in range(stages + 1):
            if k:
                at += rise if track.rises(rail, k) else fall
            waves[f"{rail}{k}"] = edge(at, track.rises(rail, k))
    return waves


def chain(start=(45e-12, 41e-12), stop=(38e-12, 36e-12)):
    waves = {"time": TIME}
    waves.update(line_waves("s", 0.2e-9, *start))
    waves.update(line_waves("t", 0.24e-9, *stop))
    return waves


def test_known_step_and_its_parts():
    result = track.vernier_step(TIME, chain(), VDD)
    assert result["step_rise_ps"] == pytest.approx(7.0, abs=0.05)
    assert result["step_fall_ps"] == pytest.approx(5.0, abs=0.05)
    assert result["step_ps"] == pytest.approx(6.0, abs=0.05)


def test_twice_the_step_is_seen():
    result = track.vernier_step(TIME, chain(start=(52e-12, 46e-12)), VDD)
    assert result["step_ps"] == pytest.approx(12.0, abs=0.05)


def test_swapped_lines_fail():
    with pytest.raises(track.TrackError):
        track.vernier_step(TIME, chain(start=(38e-12, 36e-12), stop=(45e-12, 41e-12)), VDD)


def test_odd_stage_count_fails():
    with pytest.raises(track.TrackError):
        track.vernier_step(TIME, chain(), VDD, first=2, last=7)


def test_a_node_that_never_switches_fails():
    waves = chain()
    waves["sb5"] = np.zeros_like(TIME)
    with pytest.raises(track.TrackError):
        track.vernier_step(TIME, waves, VDD)


def test_known_dither_span():
    assert track.dither_span({0: 100e-12, 7: 107e-12, 14: 114e-12}) == pytest.approx(7e-12)
    assert track.dither_span({14: 128e-12, 0: 100e-12, 7: 114e-12}) == pytest.approx(14e-12)


def test_dither_span_needs_a_rising_spread_code():
    with pytest.raises(track.TrackError):
        track.dither_span({0: 114e-12, 7: 107e-12, 14: 100e-12})
    with pytest.raises(track.TrackError):
        track.dither_span({0: 100e-12, 3: 103e-12})


def test_dither_delays_by_code():
    waves = {"time": TIME}
    for code in track.CODES:
        waves[f"ref{code}"] = edge(0.3e-9, True)
        waves[f"refd{code}"] = edge(0.39e-9 + code * 1e-12, True)
    delays = track.dither_delays(TIME, waves, VDD, "refd")
    assert delays[0] == pytest.approx(90e-12, abs=0.05e-12)
    assert delays[14] - delays[0] == pytest.approx(14e-12, abs=0.05e-12)


def test_figures_need_every_wave():
    waves = chain()
    with pytest.raises(track.TrackError, match="missing waves"):
        track.figures(waves, VDD)
