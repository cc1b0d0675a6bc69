import numpy as np
import pytest

from reed_sentry import trim


def lagging(time, rail, threshold, lag_s, supply):
    shifted = np.interp(time - lag_s, time, rail)
    return np.where(shifted > threshold, supply, 0.0)


def test_avdd_threshold_cancels_the_lag():
    time = np.linspace(0, 175e-6, 17501)
    rail = np.interp(time, [0, 20e-6, 45e-6, 105e-6, 165e-6, 175e-6], [0, 2.96, 2.96, 2.84, 2.96, 3.3])
    for threshold in (2.893, 2.911):
        waves = {"time": time, "v(xf.avdd33)": rail,
                 "v(xf.xdut.cmp33)": lagging(time, rail, threshold, 3e-6, rail)}
        assert trim.avdd_threshold(waves) == pytest.approx(threshold, abs=3e-4)


def test_dvdd_thresholds_keep_hysteresis_and_remove_lag():
    time = np.linspace(0, 400e-6, 40001)
    avdd = np.full(time.size, 3.3)
    rail = np.interp(time, [0, 180e-6, 230e-6, 280e-6, 290e-6, 340e-6, 390e-6, 400e-6],
                     [1.1, 1.1, 1.0, 1.1, 1.1, 1.0, 1.1, 1.1])
    shifted = np.interp(time - 2e-6, time, rail)
    good = True
    decision = np.zeros(time.size)
    for index, value in enumerate(shifted):
        tm_high = time[index] < 285e-6
        good = value > (1.045 if good or tm_high else 1.055)
        decision[index] = 3.3 if good else 0.0
    waves = {"time": time, "v(xf.avdd33)": avdd, "v(xf.dvdd12)": rail, "v(xf.xdut.cmp12)": decision}
    fall, rise = trim.dvdd_thresholds(waves)
    assert fall == pytest.approx(1.045, abs=3e-4)
    assert rise == pytest.approx(1.055, abs=3e-4)


def test_code_is_read_msb_first():
    time = np.array([0.0, 1.0])
    waves = {"time": time}
    for bit, level in zip(range(4, -1, -1), (1.2, 0.0, 0.0, 1.2, 1.2)):
        waves[f"v(tc{bit})"] = np.full(2, level)
    assert trim.code_from(waves, [f"v(tc{bit})" for bit in range(4, -1, -1)], 0.5, 0.6) == 0b10011


def test_pass_order_puts_the_corner_last_and_refuses_others():
    assert trim.pass_order(0) == [27, 85, 0]
    assert trim.pass_order(27)[-1] == 27
    with pytest.raises(ValueError):
        trim.pass_order(125)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        trim.evaluate(tmp_path, 1.2, 27)
