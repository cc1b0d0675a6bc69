"""Slow-ramp and trim-code sweeps on the Verilog-A model, recorded as CSV with a plot.

The model's parameters come from the block fit at one corner (tt unless told),
run here through the same decks as the model bench. Ramps of AVDD33 from 1 V/us
down to 1 V/s give the falling and rising trip on BOD33 with TM low, at the code
that the search finds on the model. Every trim code at 0, 27 and 85 C gives the
falling threshold with TM high (the mean of a slow fall and rise).

make ramps, or: python3 -m reed_sentry.ramps --corner tt
"""

import argparse
import csv
from pathlib import Path

import numpy as np

from reed_sentry import measure, model
from reed_sentry.corners import corner
from reed_sentry.pwl import Wave
from reed_sentry.waves import first_crossing

ROOT = Path(__file__).resolve().parent.parent
RATES = (1e6, 1e5, 1e4, 1e3, 1e2, 1e1, 1.0)
TEMPERATURES = (0, 27, 85)
RAMP_BOTTOM = 2.5
RAMP_TOP = 3.10
HOLD = 20e-6
DELAY_FROM = 1e3
POINTS_PER_RAMP = 4000


def ramp_run(folder, params, settings, code, rate):
    """AVDD33 down at rate to 2.5 V and up again: the rail level and the time at each BOD33 edge.

    At the fast rates the rail passes its threshold long before the comparator
    and the deglitch answer, so the rail level stops at the bottom of the ramp
    and the delay is the figure that tells.
    """
    avdd = Wave(0.0)
    avdd.to(settings["vdd"], 10e-6)
    avdd.hold_until(30e-6)
    avdd.to(RAMP_TOP, 1e-6)
    avdd.hold_until(avdd.end + 5e-6)
    fall = avdd.end
    avdd.ramp(RAMP_BOTTOM, rate)
    avdd.hold_until(avdd.end + HOLD)
    rise = avdd.end
    avdd.ramp(RAMP_TOP, rate)
    avdd.hold_until(avdd.end + HOLD)
    duration = (RAMP_TOP - RAMP_BOTTOM) / rate
    step = min(max(duration / POINTS_PER_RAMP, 10e-9), 50e-6)
    waves = model.run_model(folder, f"ramp_{rate:g}", params, settings, code, 27, avdd, False, avdd.end, step)
    fall_level, rise_level = model.pin_threshold(waves, (fall, rise), settings["dvdd"])
    return {"rate": rate, "fall": fall_level, "rise": rise_level, "waves": waves, "windows": (fall, rise)}


def delays(run, static_fall, static_rise, dvdd):
    """Time from the rail crossing the quasi-static trips to each BOD33 edge."""
    waves, (fall, rise) = run["waves"], run["windows"]
    time, rail = waves["time"], waves["v(avdd33)"]
    good = model.good_of(waves, dvdd)
    supply = np.full_like(good, dvdd)
    _, fall_at = measure.trip_level(time, supply, good, "fall", start=fall)
    _, rise_at = measure.trip_level(time, supply, good, "rise", start=rise)
    crossed_fall = first_crossing(time, rail, static_fall, "fall", after=fall)
    crossed_rise = first_crossing(time, rail, static_rise, "rise", after=rise)
    if crossed_fall is None or crossed_rise is None:
        raise ValueError(f"the {run['rate']:g} V/s ramp does not cross the quasi-static trips")
    return fall_at - crossed_fall, rise_at - crossed_rise


def code_threshold(folder, params, settings, code, temp):
    avdd = Wave(0.0)
    avdd.to(settings["vdd"], 10e-6)
    avdd.hold_until(25e-6)
    avdd.to(3.15, 1e-6)
    avdd.hold_until(avdd.end + 2e-6)
    fall = avdd.end
    avdd.ramp(2.65, model.RATE)
    rise = avdd.end
    avdd.ramp(3.15, model.RATE)
    waves = model.run_model(folder, f"code_{code}_{temp}c", params, settings, code, temp, avdd, True, avdd.end)
    trips = model.pin_threshold(waves, (fall, rise), settings["dvdd"])
    return 0.5 * sum(trips)


def write_csv(path, header, rows, note):
    with path.open("w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def plot(ramp_rows, code_rows, path, corner_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    rates = [row[0] for row in ramp_rows]
    left.semilogx(rates, [row[1] for row in ramp_rows], "o-", label="falling")
    left.semilogx(rates, [row[2] for row in ramp_rows], "s-", label="rising")
    left.set_xlabel("AVDD33 ramp rate (V/s)")
    left.set_ylabel("AVDD33 at the BOD33 edge (V)")
    left.legend()
    left.grid(True, which="both", alpha=0.3)
    for temp in TEMPERATURES:
        rows = [row for row in code_rows if row[1] == temp]
        right.plot([row[0] for row in rows], [row[2] for row in rows], ".-", label=f"{temp} C")
    right.axhline(2.90, color="grey", lw=0.8)
    right.set_xlabel("trim code")
    right.set_ylabel("falling threshold (V)")
    right.legend()
    right.grid(True, alpha=0.3)
    figure.suptitle(f"Verilog-A model, parameters fitted at {corner_name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="ramp and trim-code sweeps on the model")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "doc" / "ramps"))
    args = parser.parse_args(argv)
    if not model.OSDI.exists():
        raise SystemExit(f"no {model.OSDI}: run make model")

    folder = ROOT / "build" / "ramps" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = model.hand_setup(args.corner, folder)
    settings = corner(args.corner)
    try:
        params = model.fit_only(folder, header, netlist, settings)
        code = model.model_search(folder, params, settings)
        runs = [ramp_run(folder, params, settings, code, rate) for rate in RATES]
        slowest = runs[-1]
        ramp_rows = []
        for run in runs:
            timed = run["rate"] >= DELAY_FROM
            fall_delay, rise_delay = (delays(run, slowest["fall"], slowest["rise"], settings["dvdd"])
                                      if timed else (None, None))
            ramp_rows.append((run["rate"], run["fall"], run["rise"], fall_delay, rise_delay))
        code_rows = [(each, temp, code_threshold(folder, params, settings, each, temp))
                     for temp in TEMPERATURES for each in range(32)]
    except ValueError as error:
        raise SystemExit(f"ramps: {error}") from None

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    note = (f"generated by make ramps (reed_sentry/ramps.py) on the Verilog-A model, "
            f"parameters fitted at {args.corner}, search code {code}")
    note += (f", TM low at 27 C; delays from the rail crossing the {RATES[-1]:g} V/s trips, "
             f"given from {DELAY_FROM:g} V/s up, where the lag is well above the model's resolution")

    def microseconds(value):
        return "" if value is None else f"{value * 1e6:.3f}"

    write_csv(out / "ramp_rates.csv",
              ["rate_v_per_s", "falling_trip_v", "rising_trip_v", "falling_delay_us", "rising_delay_us"],
              [(f"{rate:g}", f"{fall:.5f}", f"{rise:.5f}", microseconds(fall_delay), microseconds(rise_delay))
               for rate, fall, rise, fall_delay, rise_delay in ramp_rows], note)
    write_csv(out / "trim_codes.csv", ["code", "temp_c", "falling_threshold_v"],
              [(each, temp, f"{value:.5f}") for each, temp, value in code_rows], note)
    plots = ROOT / "doc" / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    plot(ramp_rows, code_rows, plots / "ramps.png", args.corner)
    print(f"model parameters fitted at {args.corner}, search code {code}")
    for path in (out / "ramp_rates.csv", out / "trim_codes.csv", plots / "ramps.png"):
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


if __name__ == "__main__":
    main()
