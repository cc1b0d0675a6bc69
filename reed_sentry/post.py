"""Figures computed after a bench's deck has run: python3 -m reed_sentry.post BENCH.

Each reads the waveform that its deck wrote into $SIGNOFF_DIR and prints
"name = value" lines.
"""

import os
import sys
from pathlib import Path

import numpy as np

from reed_sentry import function, measure, trimcode
from reed_sentry.waves import read_wrdata, value_at


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    return Path(folder)


def corner_dvdd():
    value = os.environ.get("SIGNOFF_DVDD")
    if value is None:
        raise SystemExit("SIGNOFF_DVDD is not set")
    return float(value)


def pick(waves, name):
    for key in (name, f"v({name})"):
        if key in waves:
            return waves[key]
    raise SystemExit(f"waveform has no vector {name}: {', '.join(waves)}")


def sim(folder):
    wrong = low_rail_wrong = judged = 0
    for name in ("sim_events.txt", "sim_ramps.txt"):
        waves = read_wrdata(folder / name)
        counts = function.check(
            waves["time"], pick(waves, "xf.avdd33"), pick(waves, "xf.dvdd12"), pick(waves, "pd"),
            pick(waves, "rstn"), pick(waves, "bod33"), pick(waves, "bod12"))
        if counts[2] == 0:
            raise SystemExit(f"no sample of {name} was judged")
        wrong, low_rail_wrong, judged = wrong + counts[0], low_rail_wrong + counts[1], judged + counts[2]
    print(f"wrong_states = {wrong}")
    print(f"low_rail_bod12_errors = {low_rail_wrong}")
    print(f"judged_samples = {judged}")


def lowrail(folder):
    """Highest RSTn while a rail is low, and wrong flags, at every point of the four runs."""
    highest, wrong = 0.0, 0
    for name in ("lowrail_1us.txt", "lowrail_100us.txt", "lowrail_1ms_avdd33_off.txt",
                 "lowrail_1ms_avdd33_on.txt"):
        waves = read_wrdata(folder / name)
        time, avdd, dvdd = waves["time"], pick(waves, "xf.avdd33"), pick(waves, "xf.dvdd12")
        rstn = pick(waves, "rstn")
        low = (avdd < function.Rules.avdd_low) | (dvdd < function.Rules.dvdd_low)
        highest = max(highest, measure.highest_where(rstn, low))
        wrong += function.check(time, avdd, dvdd, pick(waves, "pd"), rstn,
                                pick(waves, "bod33"), pick(waves, "bod12"))[0]
    print(f"rstn_high_v = {highest:.4g}")
    print(f"wrong_states = {wrong}")


def offset_start(folder):
    """Cold start with the bandgap amplifier's offset forced each way: VBG settled
    after AVDD33 reaches its level, and VBG at the end. RSTn is not judged: the
    offset moves both untrimmed thresholds by up to 10%, out of the corner's rails."""
    settle, vbg = [], []
    for name in ("offset_plus.txt", "offset_minus.txt"):
        waves = read_wrdata(folder / name)
        time, bandgap = waves["time"], pick(waves, "xf.xdut.vbg")
        settle.append(measure.settle_time(time, bandgap, 12e-6, 0.005))
        vbg.append(float(bandgap[-1]))
    print(f"vbg_plus = {vbg[0]:.5f}")
    print(f"vbg_minus = {vbg[1]:.5f}")
    print(f"vbg_lowest_v = {min(vbg):.5f}")
    print(f"vbg_settle_us = {max(settle) * 1e6:.3f}")


def ramp(folder):
    waves = read_wrdata(folder / "ramp.txt")
    time, avdd = waves["time"], pick(waves, "xf.avdd33")
    threshold = measure.threshold_without_lag(time, avdd, pick(waves, "xf.xdut.cmp33"), 114e-6, 126e-6)
    # every point of the ramp, while DVDD12 is at its level, 1.08 V or above
    powered = pick(waves, "xf.dvdd12") > 0.99 * corner_dvdd()
    below = (time < 110e-6) & (avdd < threshold) & powered
    if not below.any():
        raise SystemExit("no sample of the ramp lies below the threshold with DVDD12 up")
    print(f"vth33_fall = {threshold:.5f}")
    print(f"rstn_high_below_v = {max(0.0, float(pick(waves, 'rstn')[below].max())):.4g}")


def wake(folder):
    waves = read_wrdata(folder / "wake.txt")
    time, rstn = waves["time"], pick(waves, "rstn")
    dvdd = corner_dvdd()
    release = measure.delay(time, rstn, 0.5 * dvdd, "rise", 20e-6)
    window = (time >= 20e-6) & (time <= 50e-6)
    bias = (1.5 - pick(waves, "ibias_drain")[window]) / 100e3
    vbg = pick(waves, "xf.xdut.vbg")[window]
    bias_settle = measure.settle_time(time[window], bias, 20e-6, 0.10)
    vbg_settle = measure.settle_time(time[window], vbg, 20e-6, 0.005)
    # every point after PD falls with AVDD33 low (wake.sp)
    low = np.zeros(time.size, bool)
    for start, stop in ((60e-6, 90e-6), (100e-6, 130e-6), (140e-6, 180e-6)):
        low |= (time >= start) & (time <= stop)
    avdd = pick(waves, "xf.avdd33")
    for name, at in (("level_100mv_under", 75e-6), ("level_10mv_under", 115e-6), ("level_inside", 160e-6)):
        print(f"{name} = {value_at(time, avdd, at):.4f}")
    print(f"release_us = {release * 1e6:.3f}")
    print(f"bias_settle_us = {bias_settle * 1e6:.3f}")
    print(f"vbg_settle_us = {vbg_settle * 1e6:.3f}")
    print(f"rstn_high_low_rail_v = {max(0.0, float(rstn[low].max())):.4g}")


def detect(folder):
    waves = read_wrdata(folder / "detect.txt")
    time, rstn = waves["time"], pick(waves, "rstn")
    avdd, dvdd = pick(waves, "xf.avdd33"), pick(waves, "xf.dvdd12")

    # TM-high pairs and the fast falls (detect.sp)
    vth33 = measure.threshold_without_lag(time, avdd, pick(waves, "xf.xdut.cmp33"), 22e-6, 34e-6)
    vth12 = measure.threshold_without_lag(time, dvdd, pick(waves, "xf.xdut.cmp12"), 50e-6, 63e-6, avdd)
    for at in (85.9e-6, 119.9e-6):
        if value_at(time, rstn, at) < 0.5 * value_at(time, dvdd, at):
            raise SystemExit(f"RSTn is not released at {at * 1e6:.1f} us, before a fast fall")
    cross33 = measure.delay(time, avdd, vth33, "fall", 86e-6) + 86e-6
    cross12 = measure.delay(time, dvdd, vth12, "fall", 120e-6) + 120e-6
    delay33 = measure.delay(time, rstn, 0.5 * value_at(time, dvdd, cross33), "fall", cross33)
    delay12 = measure.delay(time, rstn, 0.5 * vth12, "fall", cross12)
    print(f"vth33_fall = {vth33:.5f}")
    print(f"vth12_fall = {vth12:.5f}")
    print(f"delay33_us = {delay33 * 1e6:.3f}")
    print(f"delay12_us = {delay12 * 1e6:.3f}")


def thresh(folder):
    waves = read_wrdata(folder / "thresh.txt")
    time = waves["time"]
    avdd, dvdd = pick(waves, "xf.avdd33"), pick(waves, "xf.dvdd12")
    cmp33, cmp12 = pick(waves, "xf.xdut.cmp33"), pick(waves, "xf.xdut.cmp12")

    def trips(rail, decision, fall_start, rise_start):
        return measure.trips_both_ways(time, rail, decision, fall_start, rise_start, avdd)

    # TM low, then TM high on the same ramps (thresh.sp)
    fall33, rise33 = trips(avdd, cmp33, 22e-6, 42e-6)
    fall12, rise12 = trips(dvdd, cmp12, 69e-6, 82e-6)
    hyst33, lag33 = measure.hysteresis_without_lag(fall33, rise33, *trips(avdd, cmp33, 104e-6, 116e-6))
    hyst12, lag12 = measure.hysteresis_without_lag(fall12, rise12, *trips(dvdd, cmp12, 131e-6, 144e-6))
    print(f"vth33_fall = {fall33 + lag33:.5f}")
    print(f"vth33_rise = {rise33 - lag33:.5f}")
    print(f"lag33_mv = {lag33 * 1e3:.2f}")
    print(f"hyst33_mv = {hyst33 * 1e3:.2f}")
    print(f"vth12_fall = {fall12 + lag12:.5f}")
    print(f"vth12_rise = {rise12 - lag12:.5f}")
    print(f"lag12_mv = {lag12 * 1e3:.2f}")
    print(f"hyst12_mv = {hyst12 * 1e3:.2f}")


def sar_cells_asleep(cells, dvdd):
    """The gate netlist's deck at its end: header open, rail below a third of
    DVDD12 and every watched output at 0 V."""
    end = cells["time"][-1]

    def final(name):
        return value_at(cells["time"], pick(cells, name), end)

    if final("sleep") < 0.9 * dvdd or final("dvdd_sw") > dvdd / 3:
        return False
    return all(final(name) < 0.1 * dvdd for name in ("code4", "code0", "tcode4", "tcode0"))


def iq(folder):
    waves = read_wrdata(folder / "iq.txt")
    time = waves["time"]
    dvdd = corner_dvdd()
    if value_at(time, pick(waves, "rstn"), 48e-6) < 0.5 * dvdd:
        raise SystemExit("RSTn is not released before the active window, so the macro is not running")

    # windows of iq.sp
    def drawn(name, start, stop):
        return measure.average_current(time, pick(waves, name), start, stop)

    active33 = drawn("i(vavdd)", 50e-6, 70e-6)
    active = active33 + drawn("i(vdvdd)", 50e-6, 70e-6)
    absent = drawn("i(vavdd)", 105e-6, 125e-6)
    # trim_sar's gate netlist in power-down, from its own deck (iq_sar_cells.sp)
    cells = read_wrdata(folder / "sar_cells.txt")
    if not sar_cells_asleep(cells, dvdd):
        raise SystemExit("trim_sar's gate netlist is not in its power-down state "
                         "(SLEEP high, DVDD_SW off, CODE and TCODE 00000)")
    sar_cells = measure.average_current(cells["time"], pick(cells, "i(vdsar)"), 15e-6, 20e-6)
    down = drawn("i(vavdd)", 165e-6, 185e-6) + drawn("i(vdvdd)", 165e-6, 185e-6) + sar_cells
    print(f"active_avdd33_ua = {active33 * 1e6:.4f}")
    print(f"active_ua = {active * 1e6:.4f}")
    print(f"pd_na = {down * 1e9:.4f}")
    print(f"pd_sar_cells_na = {sar_cells * 1e9:.4f}")
    print(f"no_dvdd12_na = {absent * 1e9:.4f}")


def trim_codes(folder):
    waves = read_wrdata(folder / "trimcode.txt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    bits = [pick(waves, f"c{index}") for index in range(5)]
    levels = trimcode.sample_codes(waves["time"], pick(waves, "vref"), bits,
                                   0.5 * vdd, start=20e-6, period=10e-6)
    figures = trimcode.figures(levels)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


BENCHES = {"sim": sim, "lowrail": lowrail, "offset_start": offset_start, "ramp": ramp, "wake": wake, "detect": detect, "thresh": thresh,
           "iq": iq, "trimcode": trim_codes}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m reed_sentry.post {{{'|'.join(BENCHES)}}}")
    BENCHES[argv[0]](run_dir())


if __name__ == "__main__":
    main()
