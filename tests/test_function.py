import numpy as np
import pytest

from reed_sentry import function

DVDD = 1.2


def scenario(avdd_points, dvdd_points=((0, DVDD), (1e-3, DVDD)), pd_points=((0, 0), (1e-3, 0))):
    time = np.linspace(0, 1e-3, 20001)
    avdd = np.interp(time, *zip(*avdd_points))
    dvdd = np.interp(time, *zip(*dvdd_points))
    pd = np.interp(time, *zip(*pd_points))
    return time, avdd, dvdd, pd


def ideal_outputs(time, avdd, dvdd, pd, fall=2.90, rise=2.96, fall12=1.045, rise12=1.055, delay=3e-6):
    """A supervisor with hysteresis and a fixed delay, as the rules expect."""
    step = time[1] - time[0]
    lag = int(round(delay / step))
    good33 = np.zeros(time.size, bool)
    good12 = np.zeros(time.size, bool)
    for index in range(1, time.size):
        good33[index] = avdd[index] > (fall if good33[index - 1] else rise)
        good12[index] = dvdd[index] > (fall12 if good12[index - 1] else rise12)
    good33 = np.concatenate([np.zeros(lag, bool), good33[:-lag]])
    good12 = np.concatenate([np.zeros(lag, bool), good12[:-lag]])
    on = pd < 0.5 * DVDD
    rstn = np.where(good33 & good12 & on, dvdd, 0.0)
    bod33 = np.where(good33 & on, 0.0, dvdd)
    bod12 = np.where(good12 & on, 0.0, dvdd)
    return rstn, bod33, bod12


def test_ideal_supervisor_has_no_wrong_state():
    time, avdd, dvdd, pd = scenario(((0, 0), (100e-6, 3.3), (300e-6, 3.3), (306e-6, 2.7),
                                     (400e-6, 2.7), (406e-6, 3.3), (1e-3, 3.3)),
                                    pd_points=((0, 0), (600e-6, 0), (600.01e-6, DVDD),
                                               (700e-6, DVDD), (700.01e-6, 0), (1e-3, 0)))
    outputs = ideal_outputs(time, avdd, dvdd, pd)
    wrong, low_rail, judged = function.check(time, avdd, dvdd, pd, *outputs)
    assert wrong == 0
    assert low_rail == 0
    assert judged > 10000


def test_stuck_reset_counts_the_good_time():
    time, avdd, dvdd, pd = scenario(((0, 0), (100e-6, 3.3), (1e-3, 3.3)))
    rstn, bod33, bod12 = ideal_outputs(time, avdd, dvdd, pd)
    wrong, _, _ = function.check(time, avdd, dvdd, pd, np.zeros_like(rstn), bod33, bod12)
    # RSTn judged high from 30 us after AVDD33 passes 3.0 V (91 us) to the end
    expected = (1e-3 - 121e-6) / (time[1] - time[0])
    assert wrong == pytest.approx(expected, rel=0.01)


def test_late_detection_is_wrong_but_in_time_is_not():
    time, avdd, dvdd, pd = scenario(((0, 3.3), (300e-6, 3.3), (301e-6, 2.5), (1e-3, 2.5)))
    # start good: the first 30 us are not judged for release
    for delay, expect_wrong in ((3e-6, False), (12e-6, True)):
        outputs = ideal_outputs(time, avdd, dvdd, pd, delay=delay)
        # make the outputs good from the start, as after a completed wake-up
        rstn, bod33, bod12 = outputs
        wrong, _, _ = function.check(time, avdd, dvdd, pd, rstn, bod33, bod12)
        assert (wrong > 0) == expect_wrong


def test_swapped_bod_flags_are_caught():
    time, avdd, dvdd, pd = scenario(((0, 0), (100e-6, 3.3), (1e-3, 3.3)),
                                    dvdd_points=((0, DVDD), (500e-6, DVDD), (510e-6, 1.0),
                                                 (600e-6, 1.0), (610e-6, DVDD), (1e-3, DVDD)))
    rstn, bod33, bod12 = ideal_outputs(time, avdd, dvdd, pd)
    right, _, _ = function.check(time, avdd, dvdd, pd, rstn, bod33, bod12)
    swapped, _, _ = function.check(time, avdd, dvdd, pd, rstn, bod12, bod33)
    assert right == 0
    assert swapped > 100


def test_bod12_at_low_avdd33_counts_apart():
    time, avdd, dvdd, pd = scenario(((0, 3.3), (100e-6, 3.3), (150e-6, 1.7), (1e-3, 1.7)))
    rstn, bod33, _ = ideal_outputs(time, avdd, dvdd, pd)
    forced = np.full_like(rstn, DVDD)
    wrong, low_rail, _ = function.check(time, avdd, dvdd, pd, rstn, bod33, forced)
    assert low_rail > 1000
    assert wrong < low_rail


def test_outputs_are_judged_from_dvdd12_at_zero():
    # DVDD12 ramps from 0 V in 100 us with AVDD33 at 0 V: every output is asserted
    time, avdd, dvdd, pd = scenario(((0, 0), (1e-3, 0)), dvdd_points=((0, 0), (100e-6, DVDD), (1e-3, DVDD)))
    asserted = (np.zeros_like(time), dvdd.copy(), dvdd.copy())
    assert function.check(time, avdd, dvdd, pd, *asserted)[0] == 0
    # an RSTn that follows DVDD12 from 0.29 to 0.43 V is caught at every point there
    following = np.where((dvdd > 0.29) & (dvdd < 0.43), dvdd, 0.0)
    wrong, _, _ = function.check(time, avdd, dvdd, pd, following, asserted[1], asserted[2])
    expected = (0.43 - 0.29) / DVDD * 100e-6 / (time[1] - time[0])
    assert wrong == pytest.approx(expected, rel=0.05)


def test_a_pulse_between_grid_steps_is_caught():
    # a 40 ns RSTn pulse at DVDD12 = 0.58 V, seen only at the simulated points
    time = np.concatenate([np.linspace(0, 10e-6, 101), [10.02e-6, 10.04e-6, 10.06e-6],
                           np.linspace(10.1e-6, 40e-6, 300)])
    avdd = np.zeros_like(time)
    dvdd = np.interp(time, [0, 20e-6], [0, DVDD])
    pd = np.zeros_like(time)
    rstn = np.where((time > 10.01e-6) & (time < 10.05e-6), dvdd, 0.0)
    wrong, _, _ = function.check(time, avdd, dvdd, pd, rstn, dvdd, dvdd)
    assert wrong == 2


def test_core_domain_off_asserts_every_flag():
    time, avdd, dvdd, pd = scenario(((0, 3.3), (1e-3, 3.3)),
                                    dvdd_points=((0, DVDD), (400e-6, DVDD), (401e-6, 0.4), (1e-3, 0.4)))
    rstn, bod33, bod12 = ideal_outputs(time, avdd, dvdd, pd)
    # BOD33 left "good" while the core domain is down at 0.4 V
    good_bod33 = np.where(time > 401e-6, 0.0, bod33)
    wrong, _, _ = function.check(time, avdd, dvdd, pd, np.where(time > 401e-6, 0.0, rstn),
                                 good_bod33, np.where(time > 401e-6, dvdd, bod12))
    assert wrong > 1000


def test_garbled_samples_fail():
    time = np.linspace(0, 1e-4, 11)
    values = np.zeros_like(time)
    with pytest.raises(ValueError):
        function.check(time, values, values, values, values[:-1], values, values)
    broken = values.copy()
    broken[3] = np.nan
    with pytest.raises(ValueError):
        function.check(time, values, values, values, broken, values, values)


def test_bad_time_axis_fails():
    with pytest.raises(ValueError):
        function.check([0, 0], [0, 0], [1, 1], [0, 0], [0, 0], [0, 0], [0, 0])
