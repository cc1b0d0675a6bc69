"""Production trim of one die, on transistors, in one ngspice session.

AVDD33 is forced to 2.90 V through the bench's source impedance, TM rises
0.5 us before a TCLK edge and trim_sar searches at 27 C. The code it finds is
then fused (driven on TRIM with TM low) and the falling threshold is taken at
27, 0 and 85 C from slow falls of AVDD33. DVDD12's thresholds and the
untrimmed AVDD33 threshold are taken at the corner's own temperature.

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
TCLK_PERIOD = 10e-6
TM_RISE = 50e-6
CODE_READ = 125e-6
FALL_START = 60e-6
DVDD_FALL_START = 60e-6
DVDD_RISE_START = 260e-6

DECK = """reed-sentry production trim
.include {header}
.include {netlist}
.include {root}/spice/trim_sar.spice
.include {root}/spice/reed_sentry.spice
.include {root}/benches/macro_fixture.spi
.model trim_sar_cosim d_cosim(simulation="{root}/build/cosim/trim_sar_cosim.so")

.param va_top=2.90 va_end=2.90 t_hold=100u t_end=200u
.param dv_top={dvdd} dv_low={dvdd} td_fall=100u td_low=200u td_rise=300u
.param tm_level={dvdd} t4={dvdd} t3=0 t2=0 t1=0 t0=0

vavdd avdd 0 pwl(0 0 20u {{va_top}} {{t_hold}} {{va_top}} {{t_end}} {{va_end}})
vdvdd dvdd 0 pwl(0 0 1u {{dv_top}} {{td_fall}} {{dv_top}} {{td_low}} {{dv_low}} {{td_rise}} {{dv_top}})
vpd pd 0 0
vtm tm 0 pwl(0 0 {tm_rise} 0 {tm_edge} {{tm_level}})
vtclk tclk 0 pulse(0 {dvdd} 0.5u 10n 10n 5u 10u)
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
tran 0.1u 130u 0 1u
wrdata search.txt v(xf.avdd33) v(bod33) v(tm) v(tclk) v(tc4) v(tc3) v(tc2) v(tc1) v(tc0)
meas tran tc4 find v(tc4) at={code_read}
meas tran tc3 find v(tc3) at={code_read}
meas tran tc2 find v(tc2) at={code_read}
meas tran tc1 find v(tc1) at={code_read}
meas tran tc0 find v(tc0) at={code_read}

* fuse the code found
let fuse4 = (tc4 gt {half}) * {dvdd}
let fuse3 = (tc3 gt {half}) * {dvdd}
let fuse2 = (tc2 gt {half}) * {dvdd}
let fuse1 = (tc1 gt {half}) * {dvdd}
let fuse0 = (tc0 gt {half}) * {dvdd}
alterparam tm_level=0
alterparam t4=$&fuse4
alterparam t3=$&fuse3
alterparam t2=$&fuse2
alterparam t1=$&fuse1
alterparam t0=$&fuse0
alterparam va_top=3.0
alterparam va_end=2.83
alterparam t_hold=60u
alterparam t_end=230u

* trimmed falling threshold at 27, 0 and 85 C
reset
option temp=27
save v(xf.avdd33) v(xf.xdut.cmp33) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 0.1u 230u 0 1u
wrdata fall27.txt v(xf.avdd33) v(xf.xdut.cmp33) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
reset
option temp=0
save v(xf.avdd33) v(xf.xdut.cmp33)
tran 0.1u 230u 0 1u
wrdata fall0.txt v(xf.avdd33) v(xf.xdut.cmp33)
reset
option temp=85
save v(xf.avdd33) v(xf.xdut.cmp33)
tran 0.1u 230u 0 1u
wrdata fall85.txt v(xf.avdd33) v(xf.xdut.cmp33)

* DVDD12 thresholds at the corner temperature
alterparam va_top={vdd}
alterparam va_end={vdd}
alterparam dv_top=1.10
alterparam dv_low=1.00
alterparam td_fall={dvdd_fall}
alterparam td_low={dvdd_rise}
alterparam td_rise=460u
reset
option temp={temp}
save v(xf.avdd33) v(xf.dvdd12) v(xf.xdut.cmp12)
tran 0.1u 460u 0 1u
wrdata dvdd.txt v(xf.avdd33) v(xf.dvdd12) v(xf.xdut.cmp12)

* untrimmed AVDD33 threshold at the corner temperature
alterparam dv_top={dvdd}
alterparam dv_low={dvdd}
alterparam va_top=3.0
alterparam va_end=2.75
alterparam t4={dvdd}
alterparam t3=0
alterparam t2=0
alterparam t1=0
alterparam t0=0
reset
option temp={temp}
save v(xf.avdd33) v(xf.xdut.cmp33)
tran 0.1u 310u 0 1u
wrdata untrimmed.txt v(xf.avdd33) v(xf.xdut.cmp33)
.endc
.end
"""


def code_from(waves, names, at, level):
    return sum((float(np.interp(at, waves["time"], waves[name])) > level) << (4 - index)
               for index, name in enumerate(names))


def fall_threshold(path):
    waves = read_wrdata(path)
    level, _ = measure.trip_level(waves["time"], waves["v(xf.avdd33)"], waves["v(xf.xdut.cmp33)"],
                                  "fall", start=FALL_START)
    return level, waves


def evaluate(folder, dvdd):
    """Figures of one trim run from the waveforms that its deck wrote."""
    half = 0.5 * dvdd
    search = read_wrdata(folder / "search.txt")
    code = code_from(search, [f"v(tc{bit})" for bit in range(4, -1, -1)], CODE_READ, half)

    fall27, waves = fall_threshold(folder / "fall27.txt")
    fused = code_from(waves, [f"v(trim{bit})" for bit in range(4, -1, -1)], FALL_START, half)
    if fused != code:
        raise ValueError(f"TRIM was driven with {fused:05b}, but the search gave {code:05b}")
    fall0, _ = fall_threshold(folder / "fall0.txt")
    fall85, _ = fall_threshold(folder / "fall85.txt")
    untrimmed, _ = fall_threshold(folder / "untrimmed.txt")

    waves = read_wrdata(folder / "dvdd.txt")
    time, avdd, rail = waves["time"], waves["v(xf.avdd33)"], waves["v(xf.dvdd12)"]
    _, at = measure.trip_level(time, avdd, waves["v(xf.xdut.cmp12)"], "fall", start=DVDD_FALL_START)
    fall12 = float(np.interp(at, time, rail))
    _, at = measure.trip_level(time, avdd, waves["v(xf.xdut.cmp12)"], "rise", start=DVDD_RISE_START)
    rise12 = float(np.interp(at, time, rail))

    return {"tcode": code, "vth33_fall_27c": fall27, "vth33_fall_0c": fall0,
            "vth33_fall_85c": fall85, "vth12_fall": fall12, "vth12_rise": rise12,
            "vth33_untrimmed": untrimmed}


def write_deck(folder, header_path, netlist_path, settings):
    dvdd = settings["dvdd"]
    text = DECK.format(header=header_path, netlist=netlist_path, root=ROOT, dvdd=dvdd,
                       half=0.5 * dvdd, vdd=settings["vdd"], temp=settings["temp"],
                       tm_rise=f"{TM_RISE:.6g}", tm_edge=f"{TM_RISE + 10e-9:.6g}",
                       code_read=f"{CODE_READ:.6g}", dvdd_fall=f"{DVDD_FALL_START:.6g}",
                       dvdd_rise=f"{DVDD_RISE_START:.6g}")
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
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        sys.stderr.write((result.stdout + result.stderr)[-3000:])
        raise SystemExit(f"ngspice failed on {deck}")

    figures = evaluate(folder, settings["dvdd"])
    print(f"tcode = {figures.pop('tcode')}")
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")


if __name__ == "__main__":
    main()
