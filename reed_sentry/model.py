"""Verilog-A model of the macro: block fit, the model's own threshold, and the model against the transistors.

The blocks are simulated through the corner's header and netlist (bandgap over
temperature, ladder ratio at every code, divider taps, comparator offset and
lag, deglitch and hold timing). Their figures become the model's parameters.
The model then runs the trim search at 27 C, and the model and the whole
transistor macro go through the same threshold pass at the corner temperature
with the code that the search found.

Run by signoff as a command bench, or by hand: python3 -m reed_sentry.model --corner tt
"""

import argparse
import json
import math
import re
from pathlib import Path

import numpy as np

from reed_sentry import measure, ngspice, trim
from reed_sentry.corners import corner
from reed_sentry.pwl import Wave
from reed_sentry.waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "reed_sentry.osdi"

TARGET = 2.90
PASS_TOP = 2.99
PASS_BOTTOM = 2.81
PASS_END = 3.0
HYST_END = 3.08
RATE = 5e3
TAP_RATE = 0.9e3            # the falling tap's slope on a 5 mV/us AVDD33 ramp
VREF_NOMINAL = 0.53
MAX_STEP = 50e-9

FIT_LINE = re.compile(r"^fit (\w+) (\S+)\s*$")


# fit decks, each simulated through the corner's header and netlist

BANDGAP_DECK = """bandgap VBG at 0, 27 and 85 C, trim_ladder load at code 10000
.include {header}
.include {netlist}

vsup sup 0 pwl(0 0 5u {{vdd}})
rsup sup avdd33 10
cdec avdd33 0 10p

vpdl pdl 0 pwl(0 1 2u 1 2.005u 0)
bpd pd_src 0 v=v(avdd33)*v(pdl)
bpdb pdb_src 0 v=v(avdd33)*(1-v(pdl))
rpd pd_src pd33 1k
rpdb pdb_src pdb33 1k

xbias avdd33 0 pd33 pdb33 vbp vbn pdb33 bias
xbg avdd33 0 pd33 pdb33 vbp vbg amp amp bandgap

bhi hi 0 v=v(avdd33)
rc4 hi c4 1k
rcb4 0 cb4 1k
rc3 0 c3 1k
rcb3 hi cb3 1k
rc2 0 c2 1k
rcb2 hi cb2 1k
rc1 0 c1 1k
rcb1 hi cb1 1k
rc0 0 c0 1k
rcb0 hi cb0 1k
xladder avdd33 0 vbg c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4 vref trim_ladder
xcmp_load avdd33 vref avdd33 avdd33 sg13_hv_pmos w=10u l=10u ng=1 m=2

.control
set num_threads=1
save v(vbg)
{temperatures}
.endc
.end
"""

LADDER_DECK = """trim_ladder ratio VREF/VBG at every code
.include {header}
.include {netlist}

vavdd avdd33 0 {{vdd}}
vvbg vbg 0 {vbg}
{sources}
xladder avdd33 0 vbg c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4 vref trim_ladder

.control
set num_threads=1
{codes}
.endc
.end
"""

DIVIDER_DECK = """divider tap ratios at the thresholds
.include {header}
.include {netlist}

vavdd avdd33 0 {fall33}
vdvdd dvdd12 0 {fall12}
vpd pd33 0 0
vpdb pdb33 0 {{vdd}}
vsrch srch33 0 0
xdiv33 avdd33 0 pd33 tapf33 tapr33 srch33 divider_avdd
xdiv12 dvdd12 0 pdb33 tapf12 tapr12 divider_dvdd

.control
set num_threads=1
op
let ratio = v(tapf33) / v(avdd33)
echo "fit tap33_fall $&ratio"
let ratio = v(tapf12) / v(dvdd12)
echo "fit tap12_fall $&ratio"
alter vsrch dc = {fall33}
op
let ratio = v(tapf33) / v(avdd33)
echo "fit tap33_search $&ratio"
alter vsrch dc = 0
alter vavdd dc = {rise33}
alter vdvdd dc = {rise12}
op
let ratio = v(tapr33) / v(avdd33)
echo "fit tap33_rise $&ratio"
let ratio = v(tapr12) / v(dvdd12)
echo "fit tap12_rise $&ratio"
.endc
.end
"""

# Times of the timing deck: PD falls at 5 us, the deglitch input falls at 30 us
# and rises at 45 us, and the comparator's tap falls from 55 us and rises again.
TIMING_PD = 5e-6
TIMING_FALL = 30e-6
TIMING_RISE = 45e-6
TAP_SWING = 0.015
TAP_START = 55e-6

TIMING_DECK = """comparator offset and lag, deglitch and start-up hold times
.include {header}
.include {netlist}

vsup sup 0 pwl(0 0 2u {{vdd}})
rsup sup avdd33 10
cdec avdd33 0 10p

vpdl pdl 0 pwl(0 1 {pd_fall} 1 {pd_edge} 0)
bpd pd_src 0 v=v(avdd33)*v(pdl)
bpdb pdb_src 0 v=v(avdd33)*(1-v(pdl))
rpd pd_src pd33 1k
rpdb pdb_src pdb33 1k
xbias avdd33 0 pd33 pdb33 vbp vbn pdb33 bias

* start-up hold, released with PD
rpor pd_src por 1k
xhold avdd33 0 vbp por hold ready startup_hold
chold hold 0 20f
cready ready 0 20f

* comparator on AVDD33 at the threshold, with a bias cell of its own, TM33 high, both
* taps on one ramp, VREF through the ladder's resistance. Its offset moves with the
* supply, so it is not taken at the corner's AVDD33.
vcmp_sup cmp_sup 0 pwl(0 0 2u {target})
rcmp_sup cmp_sup avdd_cmp 10
ccmp_dec avdd_cmp 0 10p
bpd_cmp pd_cmp_src 0 v=v(avdd_cmp)*v(pdl)
bpdb_cmp pdb_cmp_src 0 v=v(avdd_cmp)*(1-v(pdl))
rpd_cmp pd_cmp_src pd33_cmp 1k
rpdb_cmp pdb_cmp_src pdb33_cmp 1k
xbias_cmp avdd_cmp 0 pd33_cmp pdb33_cmp vbp_cmp vbn_cmp pdb33_cmp bias
vref vref_src 0 {vref}
rref vref_src vref 500k
vtap tap_src 0 pwl({tap})
rtap tap_src tap 500k
ctap tap 0 10f
btm tm_src 0 v=v(avdd_cmp)
rtm tm_src tm33 1k
vlow low 0 0
rhold low hold_low 1k
xcmp avdd_cmp 0 vbp_cmp vbn_cmp tap tap vref tm33 hold_low cmp_out comparator
ccmp cmp_out 0 15f

* deglitch, HOLD low, its input stepped at AVDD33 levels
vin_l inl 0 pwl(0 1 {dg_fall} 1 {dg_fall_edge} 0 {dg_rise} 0 {dg_rise_edge} 1)
bin in_src 0 v=v(avdd33)*v(inl)
rin in_src dg_in 1k
xdg avdd33 0 vbp vbn dg_in hold_low dg_out deglitch
cdg dg_out 0 10f

.control
set num_threads=1
save v(avdd33) v(ready) v(tap) v(vref) v(cmp_out) v(dg_out)
tran 10n {stop} 0 {max_step}
let half = v(avdd33)[length(v(avdd33)) - 1] / 2
meas tran t_ready when v(ready)=half rise=1 from={pd_fall}
meas tran t_dg_fall when v(dg_out)=half fall=1 from={dg_fall}
meas tran t_dg_rise when v(dg_out)=half rise=1 from={dg_rise}
let half_cmp = {target} / 2
meas tran t_cmp_fall when v(cmp_out)=half_cmp fall=1 from={tap_fall}
meas tran t_cmp_rise when v(cmp_out)=half_cmp rise=1 from={tap_rise}
meas tran v_cmp_fall find v(tap) at=t_cmp_fall
meas tran v_cmp_rise find v(tap) at=t_cmp_rise
meas tran v_ref find v(vref) at={tap_fall}
let hold_time = t_ready - {pd_fall}
let deglitch_fall = t_dg_fall - {dg_fall}
let deglitch_rise = t_dg_rise - {dg_rise}
echo "fit hold_time $&hold_time"
echo "fit deglitch_fall $&deglitch_fall"
echo "fit deglitch_rise $&deglitch_rise"
echo "fit cmp_trip_fall $&v_cmp_fall"
echo "fit cmp_trip_rise $&v_cmp_rise"
echo "fit cmp_vref $&v_ref"
.endc
.end
"""

MACRO_DECK = """reed-sentry threshold pass on transistors, TM high, then power-down
.include {header}
.include {netlist}
{macro}

vavdd avdd 0 {avdd}
vdvdd dvdd 0 pwl(0 0 1u {{dvdd}})
vpd pd 0 {pd}
vtm tm 0 pwl(0 0 1u {{dvdd}})
vtclk tclk 0 0
{trim}

xf avdd dvdd pd tm tclk trim4 trim3 trim2 trim1 trim0 rstn bod33 bod12 tc4 tc3 tc2 tc1 tc0
+ macro_fixture

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xf.avdd33) v(xf.dvdd12) v(bod33) v(rstn) i(vavdd) i(vdvdd)
tran 0.1u {stop} 0 {max_step}
wrdata macro.txt v(xf.avdd33) v(xf.dvdd12) v(bod33) v(rstn) i(vavdd) i(vdvdd)
.endc
.end
"""

MODEL_DECK = """reed-sentry Verilog-A model, {title}
.model rs reed_sentry {params}

vavdd avdd 0 {avdd}
vdvdd dvdd 0 pwl(0 0 1u {dvdd})
vpd pd 0 {pd}
vtm tm 0 {tm}
vtclk tclk 0 0
{trim}
ravdd avdd avdd33 10
rdvdd dvdd dvdd12 10
ndut avdd33 dvdd12 0 pd trim4 trim3 trim2 trim1 trim0 tm tclk tc4 tc3 tc2 tc1 tc0 rstn bod33 bod12 rs
crstn rstn 0 10f
cbod33 bod33 0 10f
cbod12 bod12 0 10f

.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
option temp={temp}
tran 0.1u {stop} 0 {max_step}
wrdata {name}.txt v(avdd33) v(dvdd12) v(bod33) v(rstn) i(vavdd) i(vdvdd)
.endc
.end
"""


def read_fits(log, names):
    """Values printed by a fit deck as 'fit NAME VALUE', all of names required."""
    values = {}
    for line in log.splitlines():
        match = FIT_LINE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"fit {name}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"fit {name} is {value}")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"the deck printed no {', '.join(missing)}")
    return {name: values[name] for name in names}


def bandgap_terms(vbg_0, vbg_27, vbg_85):
    """VBG = vbg27 + tc1 dT + tc2 dT^2 through the three temperatures (dT from 27 C)."""
    temps = np.array([0.0, 27.0, 85.0]) - 27.0
    tc2, tc1, vbg27 = np.polyfit(temps, [vbg_0, vbg_27, vbg_85], 2)
    return {"vbg27": float(vbg27), "vbg_tc1": float(tc1), "vbg_tc2": float(tc2)}


def ladder_line(ratios):
    """Straight line through VREF/VBG at the 32 codes, about the 15.5 midpoint, and its worst residual."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.shape != (32,) or not np.isfinite(ratios).all():
        raise ValueError("the ladder ratio is needed at all 32 codes")
    codes = np.arange(32) - 15.5
    slope, mid = np.polyfit(codes, ratios, 1)
    if slope <= 0:
        raise ValueError(f"the ladder ratio falls with the code (slope {slope:.3g})")
    residual = float(np.abs(ratios - (mid + slope * codes)).max())
    return {"ladder_mid": float(mid), "ladder_slope": float(slope)}, residual


def comparator_terms(trip_fall, trip_rise, vref, tap_rate):
    """Input offset and integration gain from a fall and a rise of the tap through VREF.

    The model's decision integrates its overdrive from one stop to the middle, so
    on a ramp of slope s it answers after t = sqrt(2 / (gain s)).
    """
    if trip_rise <= trip_fall:
        raise ValueError(f"the rising trip {trip_rise} does not lie above the falling one {trip_fall}")
    lag = 0.5 * (trip_rise - trip_fall) / tap_rate
    return {"cmp_offset": 0.5 * (trip_fall + trip_rise) - vref, "cmp_gain": 2 / (tap_rate * lag ** 2)}


def sar_search(threshold_above):
    """The production search: from the MSB, keep a bit unless the threshold lies above the forced rail."""
    code = 0
    for bit in range(4, -1, -1):
        trial = code | (1 << bit)
        if not threshold_above(trial):
            code = trial
    return code


def threshold_pass(avdd, start, tm=True):
    """AVDD33 from the rail to the top of the pass, a fall through the threshold and a rise.

    Returns the fall and rise windows. With TM low the rise goes on to HYST_END,
    above the rising threshold.
    """
    avdd.to(PASS_TOP, 1e-6)
    avdd.hold_until(max(avdd.end, start) + 2e-6)
    fall = avdd.end
    avdd.ramp(PASS_BOTTOM, RATE)
    rise = avdd.end
    avdd.ramp(PASS_END if tm else HYST_END, RATE)
    return fall, rise


def trim_sources(code, dvdd):
    return "\n".join(f"vtrim{bit} trim{bit} 0 {dvdd if (code >> bit) & 1 else 0}" for bit in range(4, -1, -1))


def good_of(waves, dvdd):
    """BOD33 turned into a 'rail good' signal on the DVDD12 scale."""
    return dvdd - waves["v(bod33)"]


def pin_threshold(waves, windows, dvdd, rail="v(avdd33)"):
    good = good_of(waves, dvdd)
    supply = np.full_like(good, dvdd)
    return measure.trips_both_ways(waves["time"], waves[rail], good, windows[0], windows[1], supply)


# runs

def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return ngspice.run(deck, f"{name}.log")


def fit_blocks(folder, header, netlist, settings):
    vdd = settings["vdd"]
    common = {"header": header, "netlist": netlist, "max_step": f"{MAX_STEP:.3g}"}

    temperatures = []
    for temp in (0, 27, 85):
        temperatures += ["reset", f"option temp={temp}", f"tran 10n 30u 0 {MAX_STEP:.3g}",
                         "meas tran vbg_at find v(vbg) at=29.9u", f'echo "fit vbg_{temp} $&vbg_at"']
    log = run_deck(folder, "fit_bandgap", BANDGAP_DECK.format(**common, temperatures="\n".join(temperatures)))
    vbg = read_fits(log, ["vbg_0", "vbg_27", "vbg_85"])
    params = bandgap_terms(vbg["vbg_0"], vbg["vbg_27"], vbg["vbg_85"])

    sources = []
    for bit in range(5):
        sources.append(f"vc{bit} c{bit} 0 0")
        sources.append(f"vcb{bit} cb{bit} 0 {vdd}")
    codes = []
    for code in range(32):
        for bit in range(5):
            high = (code >> bit) & 1
            codes.append(f"alter vc{bit} dc = {vdd if high else 0}")
            codes.append(f"alter vcb{bit} dc = {0 if high else vdd}")
        codes += ["op", "let ratio = v(vref) / v(vbg)", f'echo "fit ladder_{code} $&ratio"']
    log = run_deck(folder, "fit_ladder", LADDER_DECK.format(
        **common, vbg=f"{params['vbg27']:.6g}", sources="\n".join(sources), codes="\n".join(codes)))
    ratios = read_fits(log, [f"ladder_{code}" for code in range(32)])
    line, residual = ladder_line([ratios[f"ladder_{code}"] for code in range(32)])
    params.update(line)

    log = run_deck(folder, "fit_divider", DIVIDER_DECK.format(
        **common, fall33=TARGET, rise33=TARGET + 0.06, fall12=1.05, rise12=1.06))
    params.update(read_fits(log, ["tap33_fall", "tap33_rise", "tap12_fall", "tap12_rise", "tap33_search"]))

    tap = Wave(VREF_NOMINAL + TAP_SWING)
    tap.hold_until(TAP_START)
    tap_fall = tap.end
    tap.ramp(VREF_NOMINAL - TAP_SWING, TAP_RATE)
    tap_rise = tap.end
    tap.ramp(VREF_NOMINAL + TAP_SWING, TAP_RATE)
    log = run_deck(folder, "fit_timing", TIMING_DECK.format(
        **common, target=TARGET, vref=VREF_NOMINAL, tap=tap.spice()[4:-1], stop=f"{tap.end:.9g}",
        pd_fall=TIMING_PD, pd_edge=TIMING_PD + 5e-9, dg_fall=TIMING_FALL, dg_fall_edge=TIMING_FALL + 5e-9,
        dg_rise=TIMING_RISE, dg_rise_edge=TIMING_RISE + 5e-9, tap_fall=f"{tap_fall:.9g}", tap_rise=f"{tap_rise:.9g}"))
    timing = read_fits(log, ["hold_time", "deglitch_fall", "deglitch_rise", "cmp_trip_fall", "cmp_trip_rise", "cmp_vref"])
    for name in ("hold_time", "deglitch_fall", "deglitch_rise"):
        if timing[name] <= 0:
            raise ValueError(f"{name} is {timing[name]}: the block did not respond")
        params[name] = timing[name]
    params.update(comparator_terms(timing["cmp_trip_fall"], timing["cmp_trip_rise"], timing["cmp_vref"], TAP_RATE))
    return params, residual


def macro_plan(vdd, dvdd):
    """AVDD33 and PD of the transistor run: settle, the TM-high pass, then power-down."""
    avdd = Wave(0.0)
    avdd.to(vdd, 10e-6)
    avdd.hold_until(25e-6)
    windows = {"active": (18e-6, 25e-6)}
    windows["pass"] = threshold_pass(avdd, 25e-6)
    avdd.to(vdd, 1e-6)
    pd = Wave(0.0)
    pd.hold_until(avdd.end + 1e-6)
    pd.step(dvdd)
    avdd.hold_until(pd.end + 35e-6)
    windows["down"] = (pd.end + 25e-6, pd.end + 35e-6)
    return avdd, pd, windows


def run_macro(folder, header, netlist, settings, code):
    dvdd = settings["dvdd"]
    avdd, pd, windows = macro_plan(settings["vdd"], dvdd)
    run_deck(folder, "macro", MACRO_DECK.format(
        header=header, netlist=netlist, macro=ngspice.MACRO_INCLUDES, avdd=avdd.spice(), pd=pd.spice(),
        trim=trim_sources(code, "{dvdd}"), stop=f"{avdd.end:.9g}", max_step=f"{MAX_STEP:.3g}"))
    waves = read_wrdata(folder / "macro.txt")
    if float(np.interp(windows["active"][1], waves["time"], waves["v(rstn)"])) < 0.5 * dvdd:
        raise ValueError("RSTn is not released before the threshold pass")
    fall, rise = pin_threshold(waves, windows["pass"], dvdd, "v(xf.avdd33)")
    time = waves["time"]
    currents = {
        "iq33_active": measure.average_current(time, waves["i(vavdd)"], *windows["active"]),
        "iq12_active": measure.average_current(time, waves["i(vdvdd)"], *windows["active"]),
        "iq33_down": measure.average_current(time, waves["i(vavdd)"], *windows["down"]),
        "iq12_down": measure.average_current(time, waves["i(vdvdd)"], *windows["down"]),
    }
    return 0.5 * (fall + rise), currents


# The search tap serves the trim search, which runs here in Python, not in the model.
SEARCH_ONLY = ("tap33_search",)


def model_card(params):
    return " ".join(f"{name}={value:.8g}" for name, value in sorted(params.items()) if name not in SEARCH_ONLY)


def run_model(folder, name, params, settings, code, temp, avdd, tm, stop, max_step=MAX_STEP):
    dvdd = settings["dvdd"]
    tm_wave = f"pwl(0 0 1u {dvdd})" if tm else "0"
    run_deck(folder, name, MODEL_DECK.format(
        title=name, params=model_card(params), avdd=avdd.spice(), dvdd=dvdd, pd="0", tm=tm_wave,
        trim=trim_sources(code, dvdd), osdi=OSDI, temp=temp, stop=f"{stop:.9g}",
        max_step=f"{max_step:.3g}", name=name))
    return read_wrdata(folder / f"{name}.txt")


def model_search(folder, params, settings):
    """The search on the model at 27 C: AVDD33 held at 2.90 V, BOD33 read for each trial code.

    While trim_sar searches, the divider compares its search tap, which reads the
    forced rail higher by the ratio of the search and falling taps; the model has
    one falling tap, so its rail is held that much higher.
    """
    dvdd = settings["dvdd"]
    avdd = Wave(0.0)
    avdd.to(TARGET * params["tap33_search"] / params["tap33_fall"], 10e-6)
    avdd.hold_until(50e-6)

    def threshold_above(code):
        waves = run_model(folder, f"model_search_{code}", params, settings, code, 27, avdd, True, avdd.end)
        return float(waves["v(bod33)"][-1]) > 0.5 * dvdd

    return sar_search(threshold_above)


def model_thresholds(folder, params, settings, code):
    """The model's falling threshold with TM high, and its hysteresis from a TM-low pass less the lag."""
    dvdd, temp = settings["dvdd"], settings["temp"]
    results = {}
    for tm in (True, False):
        avdd = Wave(0.0)
        avdd.to(settings["vdd"], 10e-6)
        avdd.hold_until(25e-6)
        windows = threshold_pass(avdd, 25e-6, tm)
        name = "model_tm_high" if tm else "model_tm_low"
        waves = run_model(folder, name, params, settings, code, temp, avdd, tm, avdd.end)
        results[tm] = pin_threshold(waves, windows, dvdd)
    fall_high, rise_high = results[True]
    fall_low, rise_low = results[False]
    hysteresis, _ = measure.hysteresis_without_lag(fall_low, rise_low, fall_high, rise_high)
    return 0.5 * (fall_high + rise_high), hysteresis


def fit_and_compare(folder, header, netlist, settings):
    params, residual = fit_blocks(folder, header, netlist, settings)
    code = model_search(folder, params, settings)
    vth_model, hysteresis = model_thresholds(folder, params, settings, code)
    vth_macro, currents = run_macro(folder, header, netlist, settings, code)
    params.update(currents)
    (folder / "model_params.json").write_text(json.dumps(params, indent=1, sort_keys=True) + "\n")
    return {
        "vth33_error_mv": (vth_model - vth_macro) * 1e3,
        "vth33_model": vth_model,
        "vth33_transistors": vth_macro,
        "hyst33_model_mv": hysteresis * 1e3,
        "model_code": code,
        "ladder_residual_mv": residual * 1e3,
        **{f"fit_{name}": value for name, value in sorted(params.items())},
    }


def fit_only(folder, header, netlist, settings):
    params, _ = fit_blocks(folder, header, netlist, settings)
    (folder / "model_params.json").write_text(json.dumps(params, indent=1, sort_keys=True) + "\n")
    return params


def hand_setup(corner_name, folder):
    return trim.hand_setup(corner_name, None, folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Verilog-A model fit and comparison")
    parser.add_argument("--corner")
    args = parser.parse_args(argv)
    if not OSDI.exists():
        raise SystemExit(f"no {OSDI}: run make model")

    if args.corner is None:
        folder, header, netlist, settings = ngspice.signoff_settings("--corner")
    else:
        folder = ROOT / "build" / "model" / args.corner
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist = hand_setup(args.corner, folder)
        settings = corner(args.corner)

    try:
        figures = fit_and_compare(folder, header, netlist, settings)
    except ValueError as error:
        raise SystemExit(f"model bench: {error}") from None
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
