"""Thresholds, delays, settling times and currents from bench waveforms."""

import numpy as np

from reed_sentry.waves import first_crossing, mean_between


def trip_level(time, rail, decision, edge, start=0.0, supply=None):
    """Rail voltage at which a logic decision first switches after start.

    decision is a logic signal swinging between 0 and supply (default: the
    rail itself, as for a comparator on AVDD33); it switches where it crosses
    half of its supply. edge is the decision's edge, 'rise' or 'fall'.
    """
    supply = rail if supply is None else supply
    at = first_crossing(time, np.asarray(decision) - 0.5 * np.asarray(supply), 0.0, edge, after=start)
    if at is None:
        raise ValueError(f"decision has no {edge} after {start}")
    return float(np.interp(at, time, rail)), at


def trips_both_ways(time, rail, decision, fall_start, rise_start, supply=None):
    """Rail levels where a decision falls after fall_start and rises after rise_start.

    The fall must come before rise_start, so that each trip lies on its own ramp.
    supply is that of the decision, as for trip_level.
    """
    supply = rail if supply is None else supply
    _, fall_at = trip_level(time, supply, decision, "fall", start=fall_start)
    _, rise_at = trip_level(time, supply, decision, "rise", start=rise_start)
    if not fall_start <= fall_at < rise_start <= rise_at:
        raise ValueError(f"trips at {fall_at:.4g} s and {rise_at:.4g} s lie outside their ramps")
    return float(np.interp(fall_at, time, rail)), float(np.interp(rise_at, time, rail))


def threshold_without_lag(time, rail, decision, fall_start, rise_start, supply=None):
    """Threshold where no hysteresis acts: the mean of a fall and a rise at the same rate."""
    fall, rise = trips_both_ways(time, rail, decision, fall_start, rise_start, supply)
    _, lag = hysteresis_without_lag(0.0, 0.0, fall, rise)
    return fall + lag


def settle_time(time, signal, start, tolerance, final=None):
    """Time from start until signal stays within tolerance (relative) of its final value.

    final defaults to the last sample. Returns 0 when it never leaves the band.
    """
    time = np.asarray(time)
    signal = np.asarray(signal)
    final = float(signal[-1]) if final is None else final
    if final == 0:
        raise ValueError("final value is zero, so a relative band has no width")
    window = time >= start
    if not window.any():
        raise ValueError(f"no samples after {start}")
    outside = np.abs(signal[window] - final) > tolerance * abs(final)
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    times = time[window]
    if last + 1 >= times.size:
        raise ValueError("signal is still outside its band at the end of the record")
    return float(times[last + 1] - start)


def delay(time, signal, level, edge, start):
    """Time from start to the first crossing of level on edge."""
    at = first_crossing(time, signal, level, edge, after=start)
    if at is None:
        raise ValueError(f"no {edge} through {level} after {start}")
    return at - start


def average_current(time, current, start, stop):
    """Mean current drawn from a source between start and stop.

    ngspice gives a source's branch current flowing into its positive node,
    so the current drawn from it is the negative of that.
    """
    return -mean_between(time, current, start, stop)


def hysteresis_without_lag(fall, rise, fall_no_hyst, rise_no_hyst):
    """Hysteresis with the ramp lag removed.

    fall and rise are the trip levels of a comparator with hysteresis; the
    other two are taken on the same ramps with the hysteresis switched off, so
    their difference is twice the lag of each trip. Returns (hysteresis, lag).
    """
    lag = 0.5 * (rise_no_hyst - fall_no_hyst)
    if lag < 0:
        raise ValueError(f"negative ramp lag {lag}: the no-hysteresis trips are swapped")
    return (rise - fall) - 2 * lag, lag


def highest_where(signal, mask):
    """Largest value of signal at the points where mask is true."""
    signal = np.asarray(signal, dtype=float)
    mask = np.asarray(mask, dtype=bool)
    if signal.shape != mask.shape:
        raise ValueError(f"signal has {signal.size} points, the mask {mask.size}")
    if not mask.any():
        raise ValueError("no point to judge")
    if not np.isfinite(signal[mask]).all():
        raise ValueError("signal is not finite where it is judged")
    return float(signal[mask].max())
