import numpy as np
import pytest

from reed_sentry import model


def test_fits_read_by_name():
    log = "noise\nfit vbg_0 1.0451\nfit vbg_27 1.04564\n  fit vbg_85 1.0453e+00 \n"
    values = model.read_fits(log, ["vbg_0", "vbg_27", "vbg_85"])
    assert values == {"vbg_0": 1.0451, "vbg_27": 1.04564, "vbg_85": 1.0453}


def test_fits_missing_or_garbled_fail():
    with pytest.raises(ValueError, match="vbg_85"):
        model.read_fits("fit vbg_0 1.0\nfit vbg_27 1.0\n", ["vbg_0", "vbg_27", "vbg_85"])
    with pytest.raises(ValueError, match="not a number"):
        model.read_fits("fit hold_time 7.5u\n", ["hold_time"])
    with pytest.raises(ValueError):
        model.read_fits("fit hold_time nan\n", ["hold_time"])
    with pytest.raises(ValueError):
        model.read_fits("", ["hold_time"])


def test_bandgap_terms_recover_a_parabola():
    def vbg(temp):
        return 1.045 + 10e-6 * (temp - 27) - 0.2e-6 * (temp - 27) ** 2

    terms = model.bandgap_terms(vbg(0), vbg(27), vbg(85))
    assert terms["vbg27"] == pytest.approx(1.045, abs=1e-9)
    assert terms["vbg_tc1"] == pytest.approx(10e-6, rel=1e-6)
    assert terms["vbg_tc2"] == pytest.approx(-0.2e-6, rel=1e-6)


def test_ladder_line_and_residual():
    ratios = 0.5 + 0.001667 * (np.arange(32) - 15.5)
    ratios[31] += 20e-6
    line, residual = model.ladder_line(ratios)
    assert line["ladder_mid"] == pytest.approx(0.5, abs=2e-6)
    assert line["ladder_slope"] == pytest.approx(0.001667, rel=1e-3)
    assert 10e-6 < residual < 20e-6


def test_ladder_line_needs_every_code_and_a_rising_ratio():
    with pytest.raises(ValueError):
        model.ladder_line(np.full(31, 0.5))
    ratios = 0.5 + 0.001667 * (np.arange(32) - 15.5)
    ratios[3] = np.nan
    with pytest.raises(ValueError):
        model.ladder_line(ratios)
    with pytest.raises(ValueError, match="falls"):
        model.ladder_line(0.5 - 0.001667 * (np.arange(32) - 15.5))


def test_comparator_terms():
    # trips 2 mV below and 4 mV above a 0.53 V reference on a 1 mV/us ramp
    terms = model.comparator_terms(0.528, 0.534, 0.53, 1e3)
    assert terms["cmp_offset"] == pytest.approx(1e-3)
    assert terms["cmp_gain"] == pytest.approx(2 / (1e3 * 3e-6 ** 2))


def test_comparator_terms_refuse_swapped_trips():
    with pytest.raises(ValueError):
        model.comparator_terms(0.534, 0.528, 0.53, 1e3)


@pytest.mark.parametrize("target", [0, 1, 14, 15, 16, 17, 30, 31])
def test_search_finds_the_largest_code_at_or_below_the_rail(target):
    def threshold(code):
        return 2.90 + (code - target - 0.5) * 9.65e-3

    assert model.sar_search(lambda code: threshold(code) > 2.90) == target


def test_search_with_the_sense_swapped_goes_wrong():
    def threshold(code):
        return 2.90 + (code - 9.5) * 9.65e-3

    assert model.sar_search(lambda code: threshold(code) <= 2.90) != 9


def test_pin_threshold_is_read_on_bod33():
    # AVDD33 falls from 3.0 to 2.8 V and rises again; BOD33 goes high below 2.88 V and low above 2.92 V
    time = np.linspace(0, 80e-6, 8001)
    avdd = np.where(time < 40e-6, 3.0 - 5e3 * time, 2.8 + 5e3 * (time - 40e-6))
    bod33 = np.zeros_like(time)
    falling = time < 40e-6
    bod33[falling & (avdd < 2.88)] = 1.2
    bod33[~falling & (avdd < 2.92)] = 1.2
    waves = {"time": time, "v(avdd33)": avdd, "v(bod33)": bod33}
    fall, rise = model.pin_threshold(waves, (0.0, 40e-6), 1.2)
    assert fall == pytest.approx(2.88, abs=1e-3)
    assert rise == pytest.approx(2.92, abs=1e-3)


def test_pin_threshold_fails_without_a_trip():
    time = np.linspace(0, 80e-6, 801)
    waves = {"time": time, "v(avdd33)": np.full_like(time, 3.0), "v(bod33)": np.zeros_like(time)}
    with pytest.raises(ValueError):
        model.pin_threshold(waves, (0.0, 40e-6), 1.2)


def test_model_card_leaves_the_search_tap_to_the_search():
    card = model.model_card({"tap33_fall": 0.18044, "tap33_search": 0.18076, "vbg27": 1.2})
    assert card == "tap33_fall=0.18044 vbg27=1.2"
