"""Trim code sweep: VREF at each of the 32 codes, scaled to the 2.90 V threshold."""

import numpy as np

NOMINAL_THRESHOLD = 2.90


def sample_codes(time, vref, bits, logic_level, start, period):
    """VREF at the end of each code's window, indexed by the code that was applied.

    bits are the five code inputs, LSB first. Code window k spans
    start + k*period to start + (k+1)*period; VREF is read 5% of a period
    before its end, and the code is read from the bits at the same time.
    """
    if len(bits) != 5:
        raise ValueError("five code bits are needed")
    levels = np.full(32, np.nan)
    for window in range(32):
        at = start + (window + 0.95) * period
        if at > time[-1]:
            raise ValueError(f"record ends before code window {window}")
        code = sum((np.interp(at, time, bit) > logic_level) << index for index, bit in enumerate(bits))
        if not np.isnan(levels[code]):
            raise ValueError(f"code {code} applied twice")
        levels[code] = np.interp(at, time, vref)
    return levels


def figures(levels):
    """Largest and smallest step in mV at 2.90 V, and the range each way in %."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (32,) or np.isnan(levels).any():
        raise ValueError("VREF is needed at all 32 codes")
    middle = 0.5 * (levels[15] + levels[16])
    steps = np.diff(levels) / middle * NOMINAL_THRESHOLD * 1e3
    return {
        "step_max_mv": float(steps.max()),
        "step_min_mv": float(steps.min()),
        "range_down_pct": float((middle - levels[0]) / middle * 100),
        "range_up_pct": float((levels[31] - middle) / middle * 100),
        "vref_mid": float(middle),
    }
