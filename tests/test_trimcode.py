import numpy as np
import pytest

from reed_sentry import trimcode


def counted_bits(time, start, period, order=range(5)):
    code = np.clip(np.floor((time - start) / period), 0, 31).astype(int)
    return [np.where((code >> bit) & 1, 1.2, 0.0) for bit in order]


def ladder(code, step=0.003335, middle=0.53):
    return middle * (1 + step * (code - 15.5))


def test_ideal_ladder_figures():
    levels = ladder(np.arange(32))
    result = trimcode.figures(levels)
    assert result["step_max_mv"] == pytest.approx(9.6715, rel=1e-3)
    assert result["step_min_mv"] == pytest.approx(9.6715, rel=1e-3)
    assert result["range_down_pct"] == pytest.approx(5.169, rel=1e-3)
    assert result["range_up_pct"] == pytest.approx(5.169, rel=1e-3)


def test_wide_carry_step_and_reversed_ladder():
    levels = ladder(np.arange(32))
    levels[16:] += 0.53 * 0.003335   # the MSB carry doubles one step
    assert trimcode.figures(levels)["step_max_mv"] == pytest.approx(2 * 9.6715, rel=5e-3)
    reversed_levels = ladder(np.arange(32))[::-1]
    result = trimcode.figures(reversed_levels)
    assert result["step_max_mv"] < 0
    assert result["range_down_pct"] < 0


def test_sampling_reads_codes_from_the_bits():
    start, period = 40e-6, 20e-6
    time = np.linspace(0, start + 32 * period, 70001)
    code = np.clip(np.floor((time - start) / period), 0, 31)
    vref = ladder(code)
    levels = trimcode.sample_codes(time, vref, counted_bits(time, start, period), 0.6, start, period)
    assert levels == pytest.approx(ladder(np.arange(32)), rel=1e-6)
    # bits given MSB first scramble the ladder, which then shows negative steps
    scrambled = trimcode.sample_codes(time, vref, counted_bits(time, start, period)[::-1], 0.6,
                                      start, period)
    assert trimcode.figures(scrambled)["step_min_mv"] < -100
    # a bit stuck low leaves half of the codes unread and reads the others twice
    stuck = counted_bits(time, start, period)
    stuck[2] = np.zeros_like(time)
    with pytest.raises(ValueError):
        trimcode.sample_codes(time, vref, stuck, 0.6, start, period)


def test_short_record_and_missing_codes_fail():
    time = np.linspace(0, 100e-6, 101)
    with pytest.raises(ValueError):
        trimcode.sample_codes(time, time, [time] * 5, 0.6, 40e-6, 20e-6)
    with pytest.raises(ValueError):
        trimcode.figures(np.full(32, np.nan))
