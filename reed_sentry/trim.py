"""Production trim of one die, on transistors, in one ngspice session.

AVDD33 is forced to 2.90 V through the bench's source impedance, TM rises
0.5 us before a TCLK edge and trim_sar searches at 27 C. The code it finds is
then fused (driven on TRIM) and the AVDD33 falling threshold is taken at 27, 0
and 85 C. DVDD12's thresholds and the untrimmed AVDD33 threshold are taken at
the corner's own temperature.

The falling threshold is read with TM high and TCLK stopped, so the fused code
drives the ladder and both comparators hold their falling taps, exactly as a
good rail does in use. AVDD33 then falls and rises through the threshold at the
same rate, and the mean of the two trips cancels the comparator's lag. DVDD12's
rising threshold needs the hysteresis, so it is read with TM low and corrected
by the lag of a TM-high pair.

Run by signoff as a command bench, or by hand: python3 -m reed_sentry.trim --corner tt --seed 7
"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from reed_sentry import measure
from reed_sentry.corners import corner, header
from reed_sentry.waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CODE_READ = 113e-6

# threshold passes: AVDD33 falls from 2.96 V after 45 us and rises again after 105 us
FALL_START = 45e-6
RISE_START = 105e-6
# the corner pass then sweeps DVDD12 with TM high (from 180 us) and TM low (from 290 us)
DVDD_HIGH_FALL = 180e-6
DVDD_HIGH_RISE = 230e-6
DVDD_LOW_FALL = 290e-6
DVDD_LOW_RISE = 340e-6

DECK = """reed-sentry production trim
.include {header}
.include {netlist}
.include {root}/spice/trim_sar.spice
.include {root}/spice/reed_sentry.spice
.include {root}/benches/macro_fixture.spi
.model trim_sar_cosim d_cosim(simulation="{root}/build/cosim/trim_sar_cosim.so")

* search first: AVDD33 flat at 2.90 V, TM up at 40 us, TCLK running
.param va_hi=2.90 va_lo=2.90 va_top=2.90
.param dv_hi={dvdd} dv_lo={dvdd}
.param tm_on=40u tm_off=1 tm_level={dvdd} clk_level={dvdd}
.param t4={dvdd} t3=0 t2=0 t1=0 t0=0

vavdd avdd 0 pwl(0 0 20u {{va_hi}} 45u {{va_hi}} 105u {{va_lo}} 165u {{va_hi}} 175u {{va_top}})
vdvdd dvdd 0 pwl(0 0 1u {{dv_hi}} 180u {{dv_hi}} 230u {{dv_lo}} 280u {{dv_hi}}
+ 290u {{dv_hi}} 340u {{dv_lo}} 390u {{dv_hi}})
vpd pd 0 0
vtm tm 0 pwl(0 0 {{tm_on}} 0 {{tm_on+10n}} {{tm_level}} {{tm_off}} {{tm_level}} {{tm_off+10n}} 0)
vtclk tclk 0 pulse(0 {{clk_level}} 0.5u 10n 10n 5u 10u)
vtrim4 trim4 0 {{t4}}
vtrim3 trim3 0 {{t3}}
vtrim2 trim2 0 {{t2}}
vtrim1 trim1 0 {{t1}}
vtrim0 trim0 0 {{t0}}

xf avdd dvdd pd tm tclk trim4 trim3 trim2 trim1 trim0 rstn bod33 bod12 tc4 tc3 tc2 tc1 tc0
+ macro_fixture

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* search at 27 C
option temp=27
save v(xf.avdd33) v(bod33) v(tm) v(tclk) v(tc4) v(tc3) v(tc2) v(tc1) v(tc0)
tran 0.1u 115u 0 1u
wrdata search.txt v(xf.avdd33) v(bod33) v(tm) v(tclk) v(tc4) v(tc3) v(tc2) v(tc1) v(tc0)
meas tran tc4 find v(tc4) at={code_read}
meas tran tc3 find v(tc3) at={code_read}
meas tran tc2 find v(tc2) at={code_read}
meas tran tc1 find v(tc1) at={code_read}
meas tran tc0 find v(tc0) at={code_read}

* fuse the code found, stop TCLK and raise TM early
let fuse4 = (tc4 gt {half}) * {dvdd}
let fuse3 = (tc3 gt {half}) * {dvdd}
let fuse2 = (tc2 gt {half}) * {dvdd}
let fuse1 = (tc1 gt {half}) * {dvdd}
let fuse0 = (tc0 gt {half}) * {dvdd}
alterparam t4=$&fuse4
alterparam t3=$&fuse3
alterparam t2=$&fuse2
alterparam t1=$&fuse1
alterparam t0=$&fuse0
alterparam clk_level=0
alterparam tm_on=20u
alterparam tm_off=285u
alterparam va_hi=2.96
alterparam va_lo=2.84
alterparam va_top={vdd}
{passes}
* untrimmed threshold at the corner temperature
alterparam t4={dvdd}
alterparam t3=0
alterparam t2=0
alterparam t1=0
alterparam t0=0
alterparam va_hi=3.05
alterparam va_lo=2.75
reset
option temp={temp}
save v(xf.avdd33) v(xf.xdut.cmp33)
tran 0.1u 175u 0 1u
wrdata untrimmed.txt v(xf.avdd33) v(xf.xdut.cmp33)
.endc
.end
"""

PASS = """
* trimmed threshold at {temp} C{extra}
reset
option temp={temp}
save v(xf.avdd33) v(xf.dvdd12) v(xf.xdut.cmp33) v(xf.xdut.cmp12) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 0.1u {stop} 0 1u
wrdata {name}.txt v(xf.avdd33) v(xf.dvdd12) v(xf.xdut.cmp33) v(xf.xdut.cmp12) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
"""

TEMPERATURES = (27, 0, 85)


def code_from(waves, names, at, level):
    return sum((float(np.interp(at, waves["time"], waves[name])) > level) << (4 - index)
               for index, name in enumerate(names))


def both_ways(time, rail, decision, fall_start, rise_start, supply):
    """Trips of a decision on a rail falling after fall_start and rising after rise_start."""
    _, fall_at = measure.trip_level(time, supply, decision, "fall", start=fall_start)
    _, rise_at = measure.trip_level(time, supply, decision, "rise", start=rise_start)
    return float(np.interp(fall_at, time, rail)), float(np.interp(rise_at, time, rail))


def avdd_threshold(waves):
    """Falling threshold with the falling tap held: the mean of a fall and a rise."""
    time, avdd = waves["time"], waves["v(xf.avdd33)"]
    fall, rise = both_ways(time, avdd, waves["v(xf.xdut.cmp33)"], FALL_START, RISE_START, avdd)
    _, lag = measure.hysteresis_without_lag(0.0, 0.0, fall, rise)
    return fall + lag


def dvdd_thresholds(waves):
    """DVDD12 falling and rising thresholds, the ramp lag taken from a TM-high pair."""
    time, avdd, rail = waves["time"], waves["v(xf.avdd33)"], waves["v(xf.dvdd12)"]
    decision = waves["v(xf.xdut.cmp12)"]
    fall_tm, rise_tm = both_ways(time, rail, decision, DVDD_HIGH_FALL, DVDD_HIGH_RISE, avdd)
    fall, rise = both_ways(time, rail, decision, DVDD_LOW_FALL, DVDD_LOW_RISE, avdd)
    _, lag = measure.hysteresis_without_lag(fall, rise, fall_tm, rise_tm)
    return fall + lag, rise - lag


def evaluate(folder, dvdd, corner_temp):
    """Figures of one trim run from the waveforms that its deck wrote."""
    half = 0.5 * dvdd
    search = read_wrdata(folder / "search.txt")
    code = code_from(search, [f"v(tc{bit})" for bit in range(4, -1, -1)], CODE_READ, half)

    figures = {"tcode": code}
    for temp in TEMPERATURES:
        waves = read_wrdata(folder / f"trimmed_{temp}c.txt")
        fused = code_from(waves, [f"v(trim{bit})" for bit in range(4, -1, -1)], FALL_START, half)
        if fused != code:
            raise ValueError(f"TRIM was driven with {fused:05b}, but the search gave {code:05b}")
        figures[f"vth33_fall_{temp}c"] = avdd_threshold(waves)
        if temp == corner_temp:
            figures["vth12_fall"], figures["vth12_rise"] = dvdd_thresholds(waves)
    figures["vth33_untrimmed"] = avdd_threshold(read_wrdata(folder / "untrimmed.txt"))
    return figures


def pass_order(corner_temp):
    """The corner's own temperature goes last, because its pass also sweeps DVDD12."""
    if corner_temp not in TEMPERATURES:
        raise ValueError(f"corner temperature {corner_temp} is not one of {TEMPERATURES}")
    return [t for t in TEMPERATURES if t != corner_temp] + [corner_temp]


def write_deck(folder, header_path, netlist_path, settings):
    dvdd = settings["dvdd"]
    corner_temp = int(round(settings["temp"]))
    passes = []
    for temp in pass_order(corner_temp):
        extra, stop = "", "175u"
        if temp == corner_temp:
            extra = ", then DVDD12 with TM high and low"
            passes.append("alterparam dv_hi=1.10\nalterparam dv_lo=1.00")
            stop = "400u"
        passes.append(PASS.format(temp=temp, extra=extra, stop=stop, name=f"trimmed_{temp}c"))
    text = DECK.format(header=header_path, netlist=netlist_path, root=ROOT, dvdd=dvdd,
                       half=0.5 * dvdd, vdd=settings["vdd"], temp=corner_temp,
                       code_read=f"{CODE_READ:.6g}", passes="".join(passes))
    deck = folder / "trim.sp"
    deck.write_text(text)
    return deck


def hand_setup(corner_name, seed, folder):
    """Header and netlist for a run outside signoff, as signoff makes them for a sample."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2"
    models = kit / "libs.tech" / "ngspice" / "models"
    text = header(corner_name, models, mismatch=True)
    text = text.replace("* corner", f".option seed={seed} reltol=1e-4 method=gear\n* corner", 1)
    (folder / "header.spice").write_text(text)
    cells = [kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"]
    cells += sorted((ROOT / "build" / "netlist").glob("*.spice"))
    if len(cells) < 2:
        raise SystemExit("no leaf netlists in build/netlist: run make netlists")
    (folder / "cells.spice").write_text("".join(f".include {path}\n" for path in cells))
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    return folder / "header.spice", folder / "cells.spice"


def main(argv=None):
    parser = argparse.ArgumentParser(description="production trim of one die")
    parser.add_argument("--corner")
    parser.add_argument("--seed", type=int)
    args = parser.parse_args(argv)

    if args.corner is None:
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                     "SIGNOFF_DVDD", "SIGNOFF_TEMP"):
            if name not in os.environ:
                raise SystemExit(f"{name} is not set: run under signoff, or give --corner and --seed")
        folder = Path(os.environ["SIGNOFF_DIR"])
        header_path, netlist_path = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        settings = {"vdd": float(os.environ["SIGNOFF_VDD"]), "dvdd": float(os.environ["SIGNOFF_DVDD"]),
                    "temp": float(os.environ["SIGNOFF_TEMP"])}
    else:
        seed = 7 if args.seed is None else args.seed
        folder = ROOT / "build" / "trim" / f"{args.corner}_seed{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        header_path, netlist_path = hand_setup(args.corner, seed, folder)
        settings = corner(args.corner)

    deck = write_deck(folder, header_path, netlist_path, settings)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                            capture_output=True, text=True)
    (folder / "trim.log").write_text(result.stdout + result.stderr)
    log = result.stdout + result.stderr
    if result.returncode != 0 or any(word in log for word in ("Error", "aborted", "Timestep too small")):
        sys.stderr.write(log[-3000:])
        raise SystemExit(f"ngspice failed on {deck}")

    figures = evaluate(folder, settings["dvdd"], int(round(settings["temp"])))
    print(f"tcode = {figures.pop('tcode')}")
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")


if __name__ == "__main__":
    main()
