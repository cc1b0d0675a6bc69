import numpy as np
import pytest

from reed_sentry import ramps


def synthetic_run(rate, fall_delay, rise_delay):
    # AVDD33 from 3.1 V down to 2.5 V at rate from 10 us, held 20 us, back up; BOD33 edges late by the delays
    time = np.linspace(0, 200e-6, 200001)
    down = 3.1 - rate * (time - 10e-6)
    bottom_at = 10e-6 + 0.6 / rate
    rise_start = bottom_at + 20e-6
    up = 2.5 + rate * (time - rise_start)
    rail = np.where(time < 10e-6, 3.1, np.where(time < bottom_at, down, np.where(time < rise_start, 2.5, np.minimum(up, 3.1))))
    fall_cross = 10e-6 + (3.1 - 2.90) / rate
    rise_cross = rise_start + (2.96 - 2.5) / rate
    bod33 = np.where((time >= fall_cross + fall_delay) & (time < rise_cross + rise_delay), 1.2, 0.0)
    waves = {"time": time, "v(avdd33)": rail, "v(bod33)": bod33}
    return {"rate": rate, "waves": waves, "windows": (10e-6, rise_start)}


@pytest.mark.parametrize("fall_delay, rise_delay", [(2e-6, 5e-6), (5e-6, 2e-6)])
def test_delays_from_the_quasi_static_trips(fall_delay, rise_delay):
    run = synthetic_run(1e5, fall_delay, rise_delay)
    fall, rise = ramps.delays(run, 2.90, 2.96, 1.2)
    assert fall == pytest.approx(fall_delay, abs=5e-9)
    assert rise == pytest.approx(rise_delay, abs=5e-9)


def test_delays_fail_when_the_rail_never_crosses():
    run = synthetic_run(1e5, 2e-6, 2e-6)
    with pytest.raises(ValueError):
        ramps.delays(run, 2.40, 2.96, 1.2)
