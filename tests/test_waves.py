import numpy as np
import pytest

from bamquad import waves


def sine(frequency, phase=0.0, stop=10e-9, step=1e-12):
    time = np.arange(0, stop, step)
    return time, np.sin(2 * np.pi * (frequency * time - phase))


def test_frequency_of_a_known_sine():
    time, value = sine(3.2e9)
    assert waves.frequency(time, value) == pytest.approx(3.2e9, rel=1e-4)


def test_frequency_is_not_half_or_double():
    time, value = sine(1.6e9)
    assert waves.frequency(time, value) == pytest.approx(1.6e9, rel=1e-4)


def test_rising_and_falling_crossings_differ():
    time, value = sine(1e9, phase=0.25, stop=2e-9)
    assert waves.crossings(time, value, 0.0, "rise")[0] == pytest.approx(0.25e-9, abs=1e-13)
    assert waves.crossings(time, value, 0.0, "fall")[0] == pytest.approx(0.75e-9, abs=1e-13)


def test_lag_of_quadrature_has_its_sign():
    time, lead = sine(3.2e9)
    _, lag = sine(3.2e9, phase=0.25)
    assert waves.lag_cycles(time, lead, lag) == pytest.approx(0.25, abs=1e-3)
    assert waves.lag_cycles(time, lag, lead) == pytest.approx(0.75, abs=1e-3)


def test_lag_near_a_whole_cycle_does_not_split():
    time, lead = sine(3.2e9)
    _, lag = sine(3.2e9, phase=0.999)
    value = waves.lag_cycles(time, lead, lag)
    assert min(value, 1 - value) < 2e-3


def test_garbled_input_fails():
    with pytest.raises(waves.WaveformError):
        waves.crossings([0.0], [1.0], 0.0)
    with pytest.raises(waves.WaveformError):
        waves.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(waves.WaveformError):
        waves.frequency(*sine(1e8, stop=1e-8))
