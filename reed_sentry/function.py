"""Expected output states of the whole macro, and the count of wrong ones.

The rules only judge a sample where the rails have been clearly on one side of
their limits for long enough: below a limit for the detection time, or above it
for the wake-up time. Everything in between is left open, and the ramp, wake
and detect benches judge those transitions. Outputs are judged at every
simulated point, relative to DVDD12 at that point, from DVDD12 = 0 V up.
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
    dvdd_absent: float = 0.5    # the core domain cannot hold PD low below this
    dvdd_present: float = 0.95  # and holds it from here
    detect: float = 6e-6        # detection limit 5 us, plus the ramp's edge
    release: float = 30e-6      # wake-up limit 20 us, plus deglitch
    pd_settle: float = 1e-6
    step: float = 0.1e-6        # grid of the rail conditions
    slack: float = 0.01         # V, so that a level at DVDD12 = 0 V can be judged


def _trailing(values, samples, reduce, first=False):
    """reduce over the window that ends at each sample. Windows that start before
    the record give a value that meets no rule, or with first, take the first
    sample as the level before it (a rail that starts at 0 V was off before)."""
    pad = values[0] if first else (-np.inf if reduce is np.min else np.inf)
    padded = np.concatenate([np.full(samples - 1, pad), values])
    return reduce(sliding_window_view(padded, samples), axis=1)


def _misses(signal, supply, expected, slack):
    """Points where a judged output is not at its expected level. With DVDD12
    near 0 V a level can read both high and low, and then meets either."""
    high = signal > 0.7 * supply - slack
    low = signal < 0.3 * supply + slack
    return ((expected == 1) & ~high) | ((expected == 0) & ~low)


def check(time, avdd, dvdd, pd, rstn, bod33, bod12, rules=Rules()):
    """Count wrong output states at every simulated point.

    The rail conditions are worked out on a uniform grid, and a point is judged
    where the grid steps before and after it expect the same level. Returns (wrong, low_rail_wrong,
    judged): wrong counts the points of RSTn, BOD33 and BOD12 that differ from
    the expected state, low_rail_wrong counts BOD12 errors while AVDD33 lies
    between avdd_min and avdd_working (where the macro must already report the
    core rail), and judged counts the judged points of all three outputs.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly and hold at least two samples")
    signals = {name: np.asarray(values, dtype=float)
               for name, values in (("avdd", avdd), ("dvdd", dvdd), ("pd", pd),
                                    ("rstn", rstn), ("bod33", bod33), ("bod12", bod12))}
    for name, values in signals.items():
        if values.shape != time.shape or not np.isfinite(values).all():
            raise ValueError(f"{name} must hold one finite value for each time point")
    grid = np.arange(time[0], time[-1] + rules.step, rules.step)
    sample = {name: np.interp(grid, time, signals[name]) for name in ("avdd", "dvdd", "pd")}

    detect = max(1, int(round(rules.detect / rules.step)))
    release = max(1, int(round(rules.release / rules.step)))
    settle = max(1, int(round(rules.pd_settle / rules.step)))

    # a low rail or PD high is expected from the first sample on, a good rail only
    # once it has been good for a whole window
    avdd_max = _trailing(sample["avdd"], detect, np.max, first=True)
    avdd_min = _trailing(sample["avdd"], release, np.min)
    dvdd_max = _trailing(sample["dvdd"], detect, np.max, first=True)
    dvdd_min = _trailing(sample["dvdd"], release, np.min)
    pd_level = sample["pd"] > 0.5 * sample["dvdd"]
    pd_high = _trailing(pd_level.astype(float), settle, np.min, first=True) > 0.5
    pd_quiet = _trailing(pd_level.astype(float), release, np.max) < 0.5

    bad33 = avdd_max < rules.avdd_low
    good33 = avdd_min > rules.avdd_high
    bad12 = dvdd_max < rules.dvdd_low
    good12 = dvdd_min > rules.dvdd_high
    absent = dvdd_max < rules.dvdd_absent
    present = dvdd_min > rules.dvdd_present
    working = avdd_min > rules.avdd_working
    low_rail = (avdd_min > rules.avdd_min) & ~working
    off = pd_high | absent

    # expected level on the grid, -1 where not judged
    expect_rstn = np.full(grid.shape, -1)
    expect_rstn[good33 & good12 & pd_quiet] = 1
    expect_rstn[bad33 | bad12 | off] = 0

    expect_bod33 = np.full(grid.shape, -1)
    expect_bod33[good33 & present & pd_quiet] = 0
    expect_bod33[bad33 | off] = 1

    expect_bod12 = np.full(grid.shape, -1)
    expect_bod12[good12 & pd_quiet & (working | low_rail)] = 0
    expect_bod12[bad12 | off] = 1

    # a simulated point is judged where the grid steps on both sides of it agree
    index = np.clip(np.floor((time - grid[0]) / rules.step).astype(int), 0, grid.size - 2)
    point_low_rail = low_rail[index] & low_rail[index + 1]

    wrong = 0
    low_rail_wrong = 0
    judged = 0
    for name, expect in (("rstn", expect_rstn), ("bod33", expect_bod33), ("bod12", expect_bod12)):
        expected = np.where(expect[index] == expect[index + 1], expect[index], -1)
        judged += int((expected >= 0).sum())
        miss = _misses(signals[name], signals["dvdd"], expected, rules.slack)
        if name == "bod12":
            low_rail_wrong += int((miss & point_low_rail).sum())
            wrong += int((miss & ~point_low_rail).sum())
        else:
            wrong += int(miss.sum())
    return wrong, low_rail_wrong, judged
