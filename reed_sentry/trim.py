"""Production trim of one die, on transistors, in one ngspice session.

The first run is the production step at 27 C: AVDD33 is forced to 2.90 V
through the bench's source impedance, TM rises 0.5 us before a TCLK edge and
trim_sar searches. Once it is done, TM stays high and TCLK stops, so the code
found keeps driving the ladder and both comparators hold their falling taps,
and AVDD33 falls and rises slowly through the threshold. The mean of the two
trips cancels the comparator's lag.

The code found is then fused (driven on TRIM, kept in a shell variable because
each transient makes a new plot) and the die is powered up again
at 0 and 85 C for the same pass. The run at the corner's own temperature also
sweeps DVDD12 with TM high and with TM low, which gives DVDD12's falling and
rising thresholds (the rising one needs the hysteresis, so TM is low and the
lag comes from the TM-high pair), and last the untrimmed AVDD33 threshold at
TRIM = 10000.

Every run re-uses one netlist, so the die keeps its mismatch. The source
waveforms are PWL lists whose points are parameters, changed by alterparam
between runs.

Run by signoff as a command bench, or by hand: python3 -m reed_sentry.trim --corner tt --seed 7
"""

import argparse
import os
import shutil
from pathlib import Path

import numpy as np

from reed_sentry import measure, ngspice
from reed_sentry.corners import corner, header
from reed_sentry.pwl import Wave, clock
from reed_sentry.waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
TEMPERATURES = (27, 0, 85)
DRAWN = ("bandgap", "trim_ladder", "comparator")

TARGET = 2.90
MAX_STEP = 50e-9

# ramps through the thresholds, V/s
RATE_TRIMMED = 5e3
RATE_DVDD = 10e3
RATE_UNTRIMMED = 10e3

# A trimmed threshold may lie anywhere in the specification's 2.857 to 2.943 V,
# and the lag at 5 mV/us is under 25 mV. The pass starts 47 mV above that, so
# that the comparator has decided "good" before the fall. An untrimmed
# threshold may lie anywhere the trim can reach (2.75 to 3.05 V), with up to
# 40 mV of lag at 10 mV/us and slow_cold.
PASS_TOP = 2.99
PASS_BOTTOM = 2.81
PASS_END = 3.0
DVDD_TOP = 1.11
DVDD_BOTTOM = 0.98
UNTRIMMED_TOP = 3.16
UNTRIMMED_BOTTOM = 2.64

RAIL_RAMP = 10e-6
SETTLE_END = 22e-6          # bandgap settled, hold and deglitch released
TM_SEARCH = 30e-6           # 20 us after both rails are up
CLOCK_FIRST = 20.5e-6
CLOCK_PERIOD = 10e-6
SEARCH_EDGES = 8            # TCODE is valid on the eighth edge after TM rises
CODE_BITS = range(4, -1, -1)
UNTRIMMED_CODE = 0b10000
INPUT_STAGGER = 0.2e-6

SAVED = ("v(xf.avdd33)", "v(xf.dvdd12)", "v(xf.xdut.cmp33)", "v(xf.xdut.cmp12)")
LADDER_CODE = tuple(f"v(xf.xdut.code{bit})" for bit in CODE_BITS)


class Run:
    """Sources and measurement windows of one transient."""

    def __init__(self, name, temp, dvdd):
        self.name = name
        self.temp = temp
        self.windows = {}
        self.sources = {
            "avdd": Wave(0.0), "dvdd": Wave(0.0), "tm": Wave(0.0), "tclk": Wave(0.0),
        }
        self.sources["dvdd"].to(dvdd, 1e-6)
        for bit in CODE_BITS:
            self.sources[f"trim{bit}"] = Wave(dvdd if (UNTRIMMED_CODE >> bit) & 1 else 0.0)

    @property
    def stop(self):
        return max(wave.end for wave in self.sources.values())

    def avdd_pass(self, key, top, bottom, end, rate):
        avdd = self.sources["avdd"]
        avdd.to(top, 1e-6)
        avdd.hold_until(avdd.end + 2e-6)
        self.windows[f"{key}_fall"] = avdd.end
        avdd.ramp(bottom, rate)
        self.windows[f"{key}_rise"] = avdd.end
        avdd.ramp(end, rate)


def search_run(dvdd):
    run = Run("search", 27, dvdd)
    avdd = run.sources["avdd"]
    avdd.to(TARGET, RAIL_RAMP)
    run.sources["tm"].hold_until(TM_SEARCH)
    run.sources["tm"].step(dvdd)
    done = TM_SEARCH + 0.5e-6 + (SEARCH_EDGES - 1) * CLOCK_PERIOD
    run.sources["tclk"] = clock(CLOCK_FIRST, CLOCK_PERIOD, done, dvdd)
    run.windows["code"] = done + 0.5e-6
    avdd.hold_until(done + 0.5e-6)
    run.avdd_pass("trimmed", PASS_TOP, PASS_BOTTOM, PASS_END, RATE_TRIMMED)
    return run


def fused_run(temp, dvdd, corner_temp):
    """Power-up with the fused code at one temperature; the corner's own adds DVDD12 and untrimmed."""
    run = Run(f"fused_{temp}c", temp, dvdd)
    avdd, tm = run.sources["avdd"], run.sources["tm"]
    tm.hold_until(5e-6)
    tm.step(dvdd)
    for bit in CODE_BITS:
        run.sources[f"trim{bit}"] = Wave(("fuse", bit))
    avdd.to(PASS_TOP, RAIL_RAMP)
    avdd.hold_until(SETTLE_END - 1e-6)
    if temp != 27:
        run.avdd_pass("trimmed", PASS_TOP, PASS_BOTTOM, PASS_END, RATE_TRIMMED)
    if temp != corner_temp:
        return run

    # DVDD12 with TM high, then with TM low
    supply = run.sources["dvdd"]
    supply.hold_until(avdd.end)
    for key in ("dvdd_tm_high", "dvdd_tm_low"):
        supply.to(DVDD_TOP, 1e-6)
        if key == "dvdd_tm_low":
            tm.hold_until(supply.end)
            tm.step(0.0)
            supply.hold_until(supply.end + 1e-6)
        run.windows[f"{key}_fall"] = supply.end
        supply.ramp(DVDD_BOTTOM, RATE_DVDD)
        run.windows[f"{key}_rise"] = supply.end
        supply.ramp(DVDD_TOP, RATE_DVDD)
    supply.to(dvdd, 1e-6)

    # untrimmed: TRIM back to 10000 a bit at a time, then TM high again.
    # d_cosim lost one of several input changes that fell in the same time step.
    change = supply.end
    for bit in CODE_BITS:
        wave = run.sources[f"trim{bit}"]
        wave.hold_until(change)
        wave.step(dvdd if (UNTRIMMED_CODE >> bit) & 1 else 0.0)
        change += INPUT_STAGGER
    tm.hold_until(change)
    tm.step(dvdd)
    avdd.hold_until(change)
    avdd.to(UNTRIMMED_TOP, 2e-6)
    avdd.hold_until(avdd.end + 2e-6)
    run.windows["untrimmed_fall"] = avdd.end
    avdd.ramp(UNTRIMMED_BOTTOM, RATE_UNTRIMMED)
    run.windows["untrimmed_rise"] = avdd.end
    avdd.ramp(UNTRIMMED_TOP, RATE_UNTRIMMED)
    return run


def plan(dvdd, corner_temp):
    """The runs of one sample: the search at 27 C, then the fused code at each temperature."""
    if corner_temp not in TEMPERATURES:
        raise ValueError(f"corner temperature {corner_temp} is not one of {TEMPERATURES}")
    others = [temp for temp in TEMPERATURES if temp not in (27, corner_temp)]
    return [search_run(dvdd)] + [fused_run(temp, dvdd, corner_temp) for temp in others + [corner_temp]]


def padded(runs):
    """Every source of every run with the same number of points, so that one netlist serves."""
    stop = max(run.stop for run in runs)
    counts = {name: max(len(run.sources[name].points) for run in runs) for name in runs[0].sources}
    table = []
    for run in runs:
        points = {}
        for name, wave in run.sources.items():
            rows = list(wave.points)
            while len(rows) < counts[name]:
                rows.append((stop + len(rows) * 1e-6, rows[-1][1]))
            points[name] = rows
        table.append(points)
    return table


def level_text(level, dvdd):
    if isinstance(level, tuple):
        return f"$fuse{level[1]}"
    return f"{level:.6g}"


DECK = """reed-sentry production trim
.include {header}
.include {netlist}
{macro}

.param {params}

vavdd avdd 0 {avdd}
vdvdd dvdd 0 {dvdd}
vpd pd 0 0
vtm tm 0 {tm}
vtclk tclk 0 {tclk}
vtrim4 trim4 0 {trim4}
vtrim3 trim3 0 {trim3}
vtrim2 trim2 0 {trim2}
vtrim1 trim1 0 {trim1}
vtrim0 trim0 0 {trim0}

xf avdd dvdd pd tm tclk trim4 trim3 trim2 trim1 trim0 rstn bod33 bod12 tc4 tc3 tc2 tc1 tc0
+ macro_fixture

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""


def write_deck(folder, header_path, netlist_path, settings):
    dvdd = settings["dvdd"]
    corner_temp = int(round(settings["temp"]))
    runs = plan(dvdd, corner_temp)
    table = padded(runs)

    def names(source, count):
        return [(f"{source}_t{index}", f"{source}_v{index}") for index in range(count)]

    first = table[0]
    params, lines = [], {}
    for source, rows in first.items():
        pairs = names(source, len(rows))
        params += [f"{t}={time:.9g} {v}={level:.6g}" for (t, v), (time, level) in zip(pairs, rows)]
        lines[source] = "pwl(" + " ".join(f"{{{t}}} {{{v}}}" for t, v in pairs) + ")"

    half = 0.5 * dvdd
    blocks = []
    for number, (run, points) in enumerate(zip(runs, table)):
        block = [f"\n* {run.name} at {run.temp} C"]
        if number == 1:
            block += ["* fuse the code found"]
            for bit in CODE_BITS:
                block.append(f"let fuse{bit} = (tc{bit} gt {half:.6g}) * {dvdd:.6g}")
                block.append(f'set fuse{bit} = "$&fuse{bit}"')
        if number > 0:
            for source, rows in points.items():
                for (t, v), (time, level) in zip(names(source, len(rows)), rows):
                    block.append(f"alterparam {t}={time:.9g}")
                    block.append(f"alterparam {v}={level_text(level, dvdd)}")
            block.append("reset")
        block.append(f"option temp={run.temp}")
        vectors = SAVED + LADDER_CODE
        if run.name == "search":
            vectors += tuple(f"v(tc{bit})" for bit in CODE_BITS)
        else:
            vectors += tuple(f"v(trim{bit})" for bit in CODE_BITS)
        block.append("save " + " ".join(vectors))
        block.append(f"tran 0.1u {run.stop:.9g} 0 {MAX_STEP:.3g}")
        block.append(f"wrdata {run.name}.txt " + " ".join(vectors))
        if run.name == "search":
            at = run.windows["code"]
            block += [f"meas tran tc{bit} find v(tc{bit}) at={at:.9g}" for bit in CODE_BITS]
        blocks.append("\n".join(block))

    text = DECK.format(header=header_path, netlist=netlist_path, macro=ngspice.MACRO_INCLUDES,
                       params="\n+ ".join(params), runs="\n".join(blocks), **lines)
    deck = folder / "trim.sp"
    deck.write_text(text)
    return deck, runs


def code_from(waves, names, at, level):
    return sum((float(np.interp(at, waves["time"], waves[name])) > level) << (4 - index)
               for index, name in enumerate(names))


def avdd_threshold(waves, windows, key):
    """Falling threshold with the falling tap held: the mean of a fall and a rise."""
    return measure.threshold_without_lag(waves["time"], waves["v(xf.avdd33)"], waves["v(xf.xdut.cmp33)"],
                                         windows[f"{key}_fall"], windows[f"{key}_rise"])


def dvdd_thresholds(waves, windows):
    """DVDD12 falling and rising thresholds, the ramp lag taken from a TM-high pair."""
    time, avdd, rail = waves["time"], waves["v(xf.avdd33)"], waves["v(xf.dvdd12)"]
    decision = waves["v(xf.xdut.cmp12)"]
    fall_tm, rise_tm = measure.trips_both_ways(time, rail, decision, windows["dvdd_tm_high_fall"],
                                               windows["dvdd_tm_high_rise"], avdd)
    fall, rise = measure.trips_both_ways(time, rail, decision, windows["dvdd_tm_low_fall"],
                                         windows["dvdd_tm_low_rise"], avdd)
    _, lag = measure.hysteresis_without_lag(fall, rise, fall_tm, rise_tm)
    return fall + lag, rise - lag


def check_code(waves, windows, expected, half):
    """The code that reaches the level shifters, at the start of each pass, is the one meant."""
    for key, code in expected.items():
        if key in windows:
            seen = code_from(waves, LADDER_CODE, windows[key], half)
            if seen != code:
                raise ValueError(f"the ladder saw code {seen:05b} at the {key} pass, not {code:05b}")


def evaluate(folder, runs, dvdd):
    """Figures of one trim session from the waveforms that its deck wrote."""
    half = 0.5 * dvdd
    search = runs[0]
    waves = read_wrdata(folder / f"{search.name}.txt")
    code = code_from(waves, [f"v(tc{bit})" for bit in CODE_BITS], search.windows["code"], half)
    check_code(waves, search.windows, {"trimmed_fall": code}, half)
    figures = {"tcode": code, "vth33_fall_27c": avdd_threshold(waves, search.windows, "trimmed")}

    for run in runs[1:]:
        waves = read_wrdata(folder / f"{run.name}.txt")
        fused = code_from(waves, [f"v(trim{bit})" for bit in CODE_BITS], SETTLE_END, half)
        if fused != code:
            raise ValueError(f"TRIM was driven with {fused:05b}, but the search gave {code:05b}")
        check_code(waves, run.windows, {"trimmed_fall": code, "dvdd_tm_low_fall": code,
                                        "untrimmed_fall": UNTRIMMED_CODE}, half)
        if "trimmed_fall" in run.windows:
            figures[f"vth33_fall_{run.temp}c"] = avdd_threshold(waves, run.windows, "trimmed")
        if "dvdd_tm_high_fall" in run.windows:
            figures["vth12_fall"], figures["vth12_rise"] = dvdd_thresholds(waves, run.windows)
            figures["vth33_untrimmed"] = avdd_threshold(waves, run.windows, "untrimmed")
    missing = {f"vth33_fall_{temp}c" for temp in TEMPERATURES} - set(figures)
    if missing or "vth12_fall" not in figures:
        raise ValueError(f"the runs gave no {', '.join(sorted(missing)) or 'DVDD12 thresholds'}")
    return figures


def hand_setup(corner_name, seed, folder):
    """Header and netlist for a run outside signoff, as signoff makes them for a sample (no seed: nominal)."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2"
    models = kit / "libs.tech" / "ngspice" / "models"
    text = header(corner_name, models, mismatch=seed is not None)
    seed_option = "" if seed is None else f"seed={seed} "
    text = text.replace("* corner", f".option {seed_option}reltol=1e-4 method=gear maxord=2 klu\n* corner", 1)
    (folder / "header.spice").write_text(text)
    extracted = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in DRAWN]
    missing = [str(path) for path in extracted if not path.exists()]
    if missing:
        raise SystemExit(f"no extracted netlist {', '.join(missing)}: run make pex")
    cells = [kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"]
    cells += [path for path in sorted((ROOT / "build" / "netlist").glob("*.spice")) if path.stem not in DRAWN]
    if len(cells) < 2:
        raise SystemExit("no leaf netlists in build/netlist: run make netlists")
    cells += extracted
    (folder / "cells.spice").write_text("".join(f".include {path}\n" for path in cells))
    print(f"netlists: {', '.join(DRAWN)} extracted (build/extracted), the other cells from their schematics")
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    return folder / "header.spice", folder / "cells.spice"


def main(argv=None):
    parser = argparse.ArgumentParser(description="production trim of one die")
    parser.add_argument("--corner")
    parser.add_argument("--seed", type=int)
    args = parser.parse_args(argv)

    if args.corner is None:
        folder, header_path, netlist_path, settings = ngspice.signoff_settings("--corner and --seed")
    else:
        seed = 7 if args.seed is None else args.seed
        folder = ROOT / "build" / "trim" / f"{args.corner}_seed{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        header_path, netlist_path = hand_setup(args.corner, seed, folder)
        settings = corner(args.corner)

    deck, runs = write_deck(folder, header_path, netlist_path, settings)
    ngspice.run(deck, "trim.log")

    figures = evaluate(folder, runs, settings["dvdd"])
    print(f"tcode = {figures.pop('tcode')}")
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")


if __name__ == "__main__":
    main()
