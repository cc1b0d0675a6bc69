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
    waves = read_wrdata(folder / "sim.txt")
    wrong, low_rail_wrong, judged = function.check(
        waves["time"], pick(waves, "xf.avdd33"), pick(waves, "xf.dvdd12"), pick(waves, "pd"),
        pick(waves, "rstn"), pick(waves, "bod33"), pick(waves, "bod12"))
    if judged == 0:
        raise SystemExit("no sample was judged")
    print(f"wrong_states = {wrong}")
    print(f"low_rail_bod12_errors = {low_rail_wrong}")
    print(f"judged_samples = {judged}")


def ramp(folder):
    waves = read_wrdata(folder / "ramp.txt")
    time, avdd = waves["time"], pick(waves, "xf.avdd33")
    threshold, _ = measure.trip_level(time, avdd, pick(waves, "xf.xdut.cmp33"), "fall", start=170e-6)
    # the row holds while DVDD12 is at its level, 1.08 V or above
    powered = pick(waves, "xf.dvdd12") > 0.99 * corner_dvdd()
    below = (time < 160e-6) & (avdd < threshold) & powered
    if not below.any():
        raise SystemExit("no sample of the ramp lies below the threshold with DVDD12 up")
    print(f"vth33_fall = {threshold:.5f}")
    print(f"rstn_high_below_v = {max(0.0, float(pick(waves, 'rstn')[below].max())):.4g}")


def wake(folder):
    waves = read_wrdata(folder / "wake.txt")
    time, rstn = waves["time"], pick(waves, "rstn")
    dvdd = corner_dvdd()
    release = measure.delay(time, rstn, 0.5 * dvdd, "rise", 40e-6)
    window = (time >= 40e-6) & (time <= 79e-6)
    bias = (1.5 - pick(waves, "ibias_drain")[window]) / 100e3
    vbg = pick(waves, "xf.xdut.vbg")[window]
    bias_settle = measure.settle_time(time[window], bias, 40e-6, 0.10)
    vbg_settle = measure.settle_time(time[window], vbg, 40e-6, 0.005)
    low = np.zeros(time.size, bool)
    for start, stop in ((340e-6, 380e-6), (420e-6, 460e-6), (500e-6, 560e-6)):
        low |= (time >= start) & (time <= stop)
    avdd = pick(waves, "xf.avdd33")
    for name, at in (("level_100mv_under", 370e-6), ("level_10mv_under", 450e-6), ("level_inside", 550e-6)):
        print(f"{name} = {value_at(time, avdd, at):.4f}")
    print(f"release_us = {release * 1e6:.3f}")
    print(f"bias_settle_us = {bias_settle * 1e6:.3f}")
    print(f"vbg_settle_us = {vbg_settle * 1e6:.3f}")
    print(f"rstn_high_low_rail_v = {max(0.0, float(rstn[low].max())):.4g}")


def detect(folder):
    waves = read_wrdata(folder / "detect.txt")
    time, rstn = waves["time"], pick(waves, "rstn")
    avdd, dvdd = pick(waves, "xf.avdd33"), pick(waves, "xf.dvdd12")
    vth33, _ = measure.trip_level(time, avdd, pick(waves, "xf.xdut.cmp33"), "fall", start=60e-6)
    _, at = measure.trip_level(time, avdd, pick(waves, "xf.xdut.cmp12"), "fall", start=280e-6)
    vth12 = float(np.interp(at, time, dvdd))
    cross33 = measure.delay(time, avdd, vth33, "fall", 500e-6) + 500e-6
    cross12 = measure.delay(time, dvdd, vth12, "fall", 620e-6) + 620e-6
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

    def trips33(start):
        fall, _ = measure.trip_level(time, avdd, cmp33, "fall", start=start)
        rise, _ = measure.trip_level(time, avdd, cmp33, "rise", start=start + 250e-6)
        return fall, rise

    def trips12(start):
        _, at = measure.trip_level(time, avdd, cmp12, "fall", start=start)
        fall = float(np.interp(at, time, dvdd))
        _, at = measure.trip_level(time, avdd, cmp12, "rise", start=start + 200e-6)
        return fall, float(np.interp(at, time, dvdd))

    fall33, rise33 = trips33(60e-6)
    hyst33, lag33 = measure.hysteresis_without_lag(fall33, rise33, *trips33(980e-6))
    fall12, rise12 = trips12(560e-6)
    hyst12, lag12 = measure.hysteresis_without_lag(fall12, rise12, *trips12(1480e-6))
    print(f"vth33_fall = {fall33 + lag33:.5f}")
    print(f"vth33_rise = {rise33 - lag33:.5f}")
    print(f"lag33_mv = {lag33 * 1e3:.2f}")
    print(f"hyst33_mv = {hyst33 * 1e3:.2f}")
    print(f"vth12_fall = {fall12 + lag12:.5f}")
    print(f"vth12_rise = {rise12 - lag12:.5f}")
    print(f"lag12_mv = {lag12 * 1e3:.2f}")
    print(f"hyst12_mv = {hyst12 * 1e3:.2f}")


def iq(folder):
    waves = read_wrdata(folder / "iq.txt")
    time = waves["time"]
    dvdd = corner_dvdd()
    if value_at(time, pick(waves, "rstn"), 140e-6) < 0.5 * dvdd:
        raise SystemExit("RSTn is not released before the active window, so the macro is not running")
    active = sum(measure.average_current(time, waves[name], 100e-6, 140e-6)
                 for name in ("i(vavdd)", "i(vdvdd)"))
    down = sum(measure.average_current(time, waves[name], 250e-6, 300e-6)
               for name in ("i(vavdd)", "i(vdvdd)"))
    print(f"active_avdd33_ua = {measure.average_current(time, waves['i(vavdd)'], 100e-6, 140e-6) * 1e6:.4f}")
    print(f"active_ua = {active * 1e6:.4f}")
    print(f"pd_na = {down * 1e9:.4f}")


def trim_codes(folder):
    waves = read_wrdata(folder / "trimcode.txt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    bits = [pick(waves, f"c{index}") for index in range(5)]
    levels = trimcode.sample_codes(waves["time"], pick(waves, "vref"), bits,
                                   0.5 * vdd, start=20e-6, period=10e-6)
    figures = trimcode.figures(levels)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


BENCHES = {"sim": sim, "ramp": ramp, "wake": wake, "detect": detect, "thresh": thresh,
           "iq": iq, "trimcode": trim_codes}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m reed_sentry.post {{{'|'.join(BENCHES)}}}")
    BENCHES[argv[0]](run_dir())


if __name__ == "__main__":
    main()
