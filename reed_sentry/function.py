"""Expected output states of the whole macro, and the count of wrong ones.

The rules only judge a sample where the rails have been clearly on one side of
their limits for long enough: below a limit for the detection time, or above it
for the wake-up time. Everything in between is left open, and the ramp, wake
and detect benches judge those transitions.
"""

from dataclasses import dataclass

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view


@dataclass(frozen=True)
class Rules:
    avdd_low: float = 2.80      # below the lowest trimmed threshold, 2.857 V
    avdd_high: float = 3.00     # above the highest rising threshold
    avdd_working: float = 2.0   # the macro runs with margin above this
    avdd_min: float = 1.5       # correct outputs from here
    dvdd_low: float = 1.005     # below the lowest falling threshold, 1.020 V
    dvdd_high: float = 1.079    # at the lowest DVDD12 in use
    dvdd_powered: float = 0.95  # outputs are judged only with DVDD12 above this
    detect: float = 6e-6        # detection limit 5 us, plus the ramp's edge
    release: float = 30e-6      # wake-up limit 20 us, plus deglitch
    pd_settle: float = 1e-6
    step: float = 0.1e-6


def _trailing(values, samples, reduce):
    """reduce over the window that ends at each sample; windows that start before
    the record give a value that meets no rule"""
    pad = -np.inf if reduce is np.min else np.inf
    padded = np.concatenate([np.full(samples - 1, pad), values])
    return reduce(sliding_window_view(padded, samples), axis=1)


def _level(signal, supply):
    """1 for high, 0 for low, -1 for a level between the two."""
    state = np.full(signal.shape, -1)
    state[signal > 0.7 * supply] = 1
    state[signal < 0.3 * supply] = 0
    return state


def check(time, avdd, dvdd, pd, rstn, bod33, bod12, rules=Rules()):
    """Count wrong output states on a uniform grid.

    Returns (wrong, low_rail_wrong, judged): wrong counts the samples of RSTn,
    BOD33 and BOD12 that differ from the expected state, low_rail_wrong counts
    BOD12 errors while AVDD33 lies between avdd_min and avdd_working (where the
    macro must already report the core rail), and judged counts the judged
    samples of all three outputs.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly and hold at least two samples")
    grid = np.arange(time[0], time[-1], rules.step)
    sample = {name: np.interp(grid, time, np.asarray(values, dtype=float))
              for name, values in (("avdd", avdd), ("dvdd", dvdd), ("pd", pd),
                                   ("rstn", rstn), ("bod33", bod33), ("bod12", bod12))}

    detect = max(1, int(round(rules.detect / rules.step)))
    release = max(1, int(round(rules.release / rules.step)))
    settle = max(1, int(round(rules.pd_settle / rules.step)))

    avdd_max = _trailing(sample["avdd"], detect, np.max)
    avdd_min = _trailing(sample["avdd"], release, np.min)
    dvdd_max = _trailing(sample["dvdd"], detect, np.max)
    dvdd_min = _trailing(sample["dvdd"], release, np.min)
    pd_level = sample["pd"] > 0.5 * sample["dvdd"]
    pd_high = _trailing(pd_level.astype(float), settle, np.min) > 0.5
    pd_quiet = _trailing(pd_level.astype(float), release, np.max) < 0.5

    bad33 = avdd_max < rules.avdd_low
    good33 = avdd_min > rules.avdd_high
    bad12 = dvdd_max < rules.dvdd_low
    good12 = dvdd_min > rules.dvdd_high
    working = avdd_min > rules.avdd_working
    low_rail = (avdd_min > rules.avdd_min) & ~working
    powered = sample["dvdd"] > rules.dvdd_powered

    # expected level, -1 where not judged
    expect_rstn = np.full(grid.shape, -1)
    expect_rstn[good33 & good12 & pd_quiet] = 1
    expect_rstn[bad33 | bad12 | pd_high] = 0

    expect_bod33 = np.full(grid.shape, -1)
    expect_bod33[good33 & pd_quiet] = 0
    expect_bod33[bad33 | pd_high] = 1

    expect_bod12 = np.full(grid.shape, -1)
    expect_bod12[good12 & pd_quiet & (working | low_rail)] = 0
    expect_bod12[bad12 | pd_high] = 1

    wrong = 0
    low_rail_wrong = 0
    judged = 0
    for name, expect in (("rstn", expect_rstn), ("bod33", expect_bod33), ("bod12", expect_bod12)):
        level = _level(sample[name], sample["dvdd"])
        mask = (expect >= 0) & powered
        judged += int(mask.sum())
        miss = mask & (level != expect)
        if name == "bod12":
            low_rail_wrong += int((miss & low_rail).sum())
            wrong += int((miss & ~low_rail).sum())
        else:
            wrong += int(miss.sum())
    return wrong, low_rail_wrong, judged
