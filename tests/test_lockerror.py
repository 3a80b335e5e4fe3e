import numpy as np
import pytest

from bamquad import lockerror

PERIOD = 312.5e-12


def edges_with_lag(lags, reference_period=10e-9):
    reference = np.arange(len(lags)) * reference_period + 1e-9
    oscillator = []
    for edge, lag in zip(reference, lags):
        oscillator += [edge + lag - PERIOD, edge + lag, edge + lag + PERIOD]
    return reference, np.array(oscillator)


def test_known_lags_come_back():
    lags = np.array([150e-12, 100e-12, 80e-12, 60e-12])
    reference, oscillator = edges_with_lag(lags)
    assert lockerror.cycle_errors(reference, oscillator) == pytest.approx(lags, abs=1e-18)


def test_next_edge_is_taken_not_previous():
    reference = np.array([1e-9, 11e-9])
    oscillator = np.array([0.95e-9, 1.05e-9, 10.9e-9, 11.2e-9])
    assert lockerror.cycle_errors(reference, oscillator) == pytest.approx([50e-12, 200e-12])


def test_summary_of_a_settling_error():
    errors = 50e-12 + 120e-12 * np.exp(-np.arange(100) / 8.0)
    result = lockerror.summary(errors)
    assert result["start_error"] == pytest.approx(120e-12, rel=1e-3)
    assert result["lock_error"] < 1e-12
    assert 15 < result["settle_cycle"] < 30


def test_summary_sign_and_worst_in_both_orders():
    base = np.zeros(60)
    base[0] = -130e-12
    first = base.copy()
    first[40], first[50] = 4e-12, -7e-12
    second = base.copy()
    second[40], second[50] = -7e-12, 4e-12
    for errors in (first, second):
        result = lockerror.summary(errors)
        assert result["lock_error"] == pytest.approx(6.9e-12, abs=1e-15)
        assert result["start_error"] == pytest.approx(129.9e-12, abs=1e-15)


def test_unsettled_error_shows_as_drift():
    errors = np.linspace(120e-12, -15e-12, 60)
    assert lockerror.summary(errors)["drift"] < -10e-12


def test_unwrap_keeps_a_slip_continuous():
    errors = np.array([300e-12, 310e-12, 5e-12, 15e-12])
    assert np.diff(lockerror.unwrap(errors, PERIOD)) == pytest.approx([10e-12, 7.5e-12, 10e-12], abs=1e-15)


def test_garbled_input_fails():
    with pytest.raises(lockerror.LockError):
        lockerror.cycle_errors([1e-9], [1e-9, 2e-9])
    with pytest.raises(lockerror.LockError):
        lockerror.cycle_errors([2e-9, 1e-9], [1e-9, 2e-9, 3e-9])
    with pytest.raises(lockerror.LockError):
        lockerror.cycle_errors([1e-9, 5e-9], [0.5e-9, 2e-9])
    with pytest.raises(lockerror.LockError):
        lockerror.summary(np.zeros(10))
    with pytest.raises(lockerror.LockError):
        lockerror.summary(np.full(40, np.nan))


def test_a_crossing_at_the_edge_itself_is_not_taken():
    reference = np.array([0.0, 10.0, 20.0])
    oscillator = np.array([-1.0, 0.2, 0.5, 10.3, 20.0, 20.25])
    assert lockerror.cycle_errors(reference, oscillator) == pytest.approx([0.2, 0.3, 0.25])
