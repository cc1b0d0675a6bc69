import numpy as np
import pytest

from reed_sentry import measure


def comparator(time, rail, threshold, delay_s):
    """A comparator on the rail that answers delay_s late."""
    shifted = np.interp(time - delay_s, time, rail)
    return np.where(shifted > threshold, rail, 0.0)


def test_trip_level_on_falling_and_rising_ramps():
    time = np.linspace(0, 200e-6, 20001)
    rail = np.interp(time, [0, 100e-6, 200e-6], [3.0, 2.8, 3.0])
    decision = comparator(time, rail, 2.9, 0.0)
    fall, fall_at = measure.trip_level(time, rail, decision, "fall")
    rise, rise_at = measure.trip_level(time, rail, decision, "rise", start=100e-6)
    assert fall == pytest.approx(2.9, abs=1e-3)
    assert rise == pytest.approx(2.9, abs=1e-3)
    assert fall_at == pytest.approx(50e-6, rel=0.01)
    assert rise_at == pytest.approx(150e-6, rel=0.01)


def test_trip_level_follows_a_late_decision():
    time = np.linspace(0, 100e-6, 10001)
    rail = np.interp(time, [0, 100e-6], [3.0, 2.8])
    decision = comparator(time, rail, 2.9, 10e-6)
    level, _ = measure.trip_level(time, rail, decision, "fall")
    assert level == pytest.approx(2.88, abs=1e-3)


def test_trip_level_without_a_switch_fails():
    time = np.linspace(0, 1e-6, 11)
    rail = np.full(11, 3.0)
    with pytest.raises(ValueError):
        measure.trip_level(time, rail, rail, "fall")


def test_settle_time_known_exponential():
    time = np.linspace(0, 50e-6, 50001)
    signal = np.where(time < 10e-6, 0.0, 1.0 - np.exp(-(time - 10e-6) / 2e-6))
    # within 10 % after ln(10) time constants
    assert measure.settle_time(time, signal, 10e-6, 0.10, final=1.0) == pytest.approx(
        2e-6 * np.log(10), rel=0.01)
    assert measure.settle_time(time, signal, 10e-6, 0.005, final=1.0) == pytest.approx(
        2e-6 * np.log(200), rel=0.01)


def test_settle_time_still_moving_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        measure.settle_time(time, time, 0.0, 0.01, final=10.0)


def test_delay_and_edges():
    time = np.linspace(0, 10e-6, 1001)
    signal = np.where(time > 4e-6, 1.2, 0.0)
    assert measure.delay(time, signal, 0.6, "rise", 1e-6) == pytest.approx(3e-6, abs=2e-8)
    with pytest.raises(ValueError):
        measure.delay(time, signal, 0.6, "fall", 1e-6)


def test_average_current_sign():
    time = np.linspace(0, 1e-3, 101)
    branch = np.full(101, -5e-6)
    assert measure.average_current(time, branch, 0, 1e-3) == pytest.approx(5e-6)


def test_hysteresis_lag_removed_and_order_checked():
    hyst, lag = measure.hysteresis_without_lag(2.895, 2.965, 2.895 + 0.0, 2.905)
    assert lag == pytest.approx(0.005)
    assert hyst == pytest.approx(0.060)
    with pytest.raises(ValueError):
        measure.hysteresis_without_lag(2.895, 2.965, 2.905, 2.895)


def test_hysteresis_from_ramps_with_a_lagging_comparator():
    time = np.linspace(0, 1e-3, 100001)
    rail = np.interp(time, [0, 250e-6, 500e-6, 750e-6, 1e-3], [3.05, 2.8, 3.05, 2.8, 3.05])
    # rail slope is 1 mV/us, the comparator answers 4 us late
    def comparator(fall, rise):
        shifted = np.interp(time - 4e-6, time, rail)
        state = np.zeros(time.size)
        good = True
        for index, value in enumerate(shifted):
            good = value > (fall if good else rise)
            state[index] = rail[index] if good else 0.0
        return state
    with_hyst = comparator(2.90, 2.96)
    without = comparator(2.90, 2.90)
    fall, _ = measure.trip_level(time, rail, with_hyst, "fall")
    rise, _ = measure.trip_level(time, rail, with_hyst, "rise", start=250e-6)
    fall0, _ = measure.trip_level(time, rail, without, "fall", start=500e-6)
    rise0, _ = measure.trip_level(time, rail, without, "rise", start=750e-6)
    hyst, lag = measure.hysteresis_without_lag(fall, rise, fall0, rise0)
    assert lag == pytest.approx(0.004, abs=2e-4)
    assert hyst == pytest.approx(0.060, abs=5e-4)
    assert fall + lag == pytest.approx(2.90, abs=5e-4)


def test_threshold_without_lag_from_a_fall_and_a_rise():
    time = np.linspace(0, 40e-6, 4001)
    rail = np.interp(time, [0, 10e-6, 20e-6, 30e-6, 40e-6], [3.0, 3.0, 2.8, 3.0, 3.0])
    lagged = np.interp(time - 2e-6, time, rail)
    decision = np.where(lagged > 2.9, rail, 0.0)
    fall, rise = measure.trips_both_ways(time, rail, decision, 10e-6, 20e-6)
    assert fall == pytest.approx(2.86, abs=1e-3)
    assert rise == pytest.approx(2.94, abs=1e-3)
    assert measure.threshold_without_lag(time, rail, decision, 10e-6, 20e-6) == pytest.approx(2.9, abs=1e-3)


def test_trips_outside_their_ramps_fail():
    time = np.linspace(0, 40e-6, 4001)
    rail = np.interp(time, [0, 10e-6, 20e-6, 30e-6, 40e-6], [3.0, 3.0, 2.8, 3.0, 3.0])
    lagged = np.interp(time - 12e-6, time, rail)
    decision = np.where(lagged > 2.9, rail, 0.0)
    with pytest.raises(ValueError):
        measure.trips_both_ways(time, rail, decision, 10e-6, 20e-6)
    with pytest.raises(ValueError):
        measure.trips_both_ways(time, rail, rail, 10e-6, 20e-6)
