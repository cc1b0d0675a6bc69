"""Untrimmed spread of the bandgap, term by term, and the gain from the amplifier's offset to VBG.

Each term is a copy of the bandgap subcircuit in which only that term's devices
keep their mismatch (every other device gets mm_ok=0). One deck holds COPIES
such bandgaps on one bias cell, each loaded like the trim ladder at code 10000,
so one power-up gives COPIES draws. The trim is a ratio after VBG, so the
sigma of VBG in percent is the sigma of the untrimmed AVDD33 threshold that the
bandgap gives. The gain is taken without mismatch, with the input device on the
na side moved by +OFFSET and -OFFSET.

Design bench, outside sign-off: make spread CORNER=tt
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from reed_sentry.corners import corner, header

ROOT = Path(__file__).resolve().parent.parent
COPIES = 24
SEED = 4242
OFFSET = 1e-3
LADDER_LOAD = "2.1Meg"

# devices of each term, by the instance names of xschem/bandgap.sch
TERMS = {
    "all": r".*",
    "pair": r"xmp[12]\b",
    "mirror": r"xmn[12]\b",
    "npn": r"xq[ab]\d+",
    "resistors": r"xr",
    "others": r"(?!xmp[12]\b|xmn[12]\b|xq[ab]\d|xr)x",
}


def subcircuit(lines, name):
    """The lines of one .subckt, from its header to its .ends."""
    start = next((n for n, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.I)), None)
    if start is None:
        raise ValueError(f"no .subckt {name}")
    end = next((n for n in range(start, len(lines)) if lines[n].lower().startswith(".ends")), None)
    if end is None:
        raise ValueError(f".subckt {name} has no .ends")
    return lines[start:end + 1]


def term_variant(lines, term, pattern):
    """The bandgap subcircuit as bandgap_TERM, with mismatch left only on the devices that match."""
    body = subcircuit(lines, "bandgap")
    matcher = re.compile(pattern, re.I)
    kept = 0
    out = [re.sub(r"^\.subckt\s+bandgap\b", f".subckt bandgap_{term}", body[0], flags=re.I)]
    for line in body[1:]:
        fields = line.split()
        if fields and fields[0][0] in "xX":
            if matcher.match(fields[0]):
                kept += 1
            else:
                line = f"{line} mm_ok=0"
        out.append(line)
    if kept == 0:
        raise ValueError(f"term {term}: no device of the bandgap matches {pattern}")
    return out


# supply, PD falling at 10 us, and the bias cell with the rest of the macro's gate load
BIAS = ["vsup sup 0 pwl(0 0 5u {vdd})", "rsup sup avdd33 10", "cdec avdd33 0 10p",
        "vpd pdl 0 pwl(0 1 10u 1 10.005u 0)",
        "bpd pd_src 0 v=v(avdd33)*v(pdl)", "bpdb pdb_src 0 v=v(avdd33)*(1-v(pdl))",
        "rpd pd_src pd33 1k", "rpdb pdb_src pdb33 1k",
        "xbias avdd33 0 pd33 pdb33 vbp vbn pdb33 bias",
        "xpl pl_drain vbp avdd33 avdd33 sg13_hv_pmos w=4u l=4u ng=1 m=10", "vpl pl_drain 0 0",
        "xnl nl_drain vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=10", "vnl nl_drain 0 0.8"]


def spread_deck(term, settings, seed):
    lines = [f"bandgap spread, {term} term, {COPIES} copies",
             ".include header.spi", ".include cells.spice", ".include variants.spice",
             f".option seed={seed}"] + BIAS
    for copy in range(COPIES):
        lines += [f"xbg{copy} avdd33 0 pd33 pdb33 vbp vbg{copy} amp{copy} amp{copy} bandgap_{term}",
                  f"rl{copy} vbg{copy} 0 {LADDER_LOAD}"]
    vectors = " ".join(f"v(vbg{copy})" for copy in range(COPIES))
    lines += [".option method=gear reltol=1e-4", ".control", "set num_threads=1", f"save {vectors}",
              "tran 10n 40u"]
    lines += [f"meas tran vbg{copy} find v(vbg{copy}) at=39.9u" for copy in range(COPIES)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gain_deck():
    lines = ["bandgap gain from the amplifier's offset to VBG",
             ".include header.spi", ".include cells.spice"] + BIAS + [
             "xbg avdd33 0 pd33 pdb33 vbp vbg amp amp bandgap", f"rl vbg 0 {LADDER_LOAD}",
             ".option method=gear reltol=1e-4", ".control", "set num_threads=1", "save v(vbg)"]
    for sign, name in ((0, "zero"), (1, "plus"), (-1, "minus")):
        lines += ["reset" if name != "zero" else "* nominal",
                  f"alter @n.xbg.xmp2.nsg13_hv_pmos[delvto] = {sign * OFFSET:g}",
                  "tran 10n 40u", f"meas tran vbg_{name} find v(vbg) at=39.9u"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measures(log, prefix):
    """Values of 'prefix... = number' lines that ngspice's meas printed, by name."""
    values = {}
    for match in re.finditer(rf"^({prefix}\w*)\s*=\s*([-+0-9.eE]+)", log, re.M):
        values[match.group(1)] = float(match.group(2))
    return values


def statistics(values):
    """Mean and sample sigma of a list of VBG values; fewer than three is no statistic."""
    values = np.asarray(values, dtype=float)
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise ValueError(f"need at least three finite values, got {values.tolist()}")
    return float(values.mean()), float(values.std(ddof=1))


def run(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "Timestep too small" in log or "Error" in log:
        raise RuntimeError(f"ngspice failed on {deck}:\n{log[-2000:]}")
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--terms", default=",".join(TERMS))
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    settings = corner(args.corner)
    netlists = sorted((ROOT / "build" / "netlist").glob("*.spice"))
    if not any(path.stem == "bandgap" for path in netlists):
        raise SystemExit("no build/netlist/bandgap.spice: run make netlists")
    cells = "".join(path.read_text() + "\n" for path in netlists)
    bandgap_lines = (ROOT / "build" / "netlist" / "bandgap.spice").read_text().splitlines()
    terms = [term for term in args.terms.split(",") if term]
    unknown = set(terms) - set(TERMS)
    if unknown:
        raise SystemExit(f"unknown terms {', '.join(sorted(unknown))}: use {', '.join(TERMS)}")

    base = ROOT / "build" / "spread" / args.corner
    jobs = []
    for name, mismatch in [("gain", False)] + [(term, True) for term in terms]:
        folder = base / name
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
        (folder / "header.spi").write_text(header(args.corner, kit / "models", mismatch=mismatch))
        (folder / "cells.spice").write_text(cells)
        if mismatch:
            (folder / "variants.spice").write_text("\n".join(term_variant(bandgap_lines, name, TERMS[name])) + "\n")
            jobs.append((folder, name, spread_deck(name, settings, SEED)))
        else:
            jobs.append((folder, name, gain_deck()))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        logs = dict(zip([job[1] for job in jobs], pool.map(lambda job: run(*job), jobs)))

    gain = measures(logs["gain"], "vbg_")
    if set(gain) != {"vbg_zero", "vbg_plus", "vbg_minus"}:
        raise SystemExit(f"gain run gave {sorted(gain)}")
    vbg = gain["vbg_zero"]
    g = abs(gain["vbg_plus"] - gain["vbg_minus"]) / (2 * OFFSET)
    print(f"corner {args.corner}: VBG {vbg:.5f} V without mismatch, "
          f"gain from the amplifier's input offset to VBG {g:.2f}")
    print(f"{'term':<10} {'mean VBG (V)':>12} {'sigma (mV)':>10} {'sigma (%)':>9} {'offset (mV)':>11}")
    for term in terms:
        values = measures(logs[term], "vbg")
        ordered = [values[f"vbg{copy}"] for copy in range(COPIES) if f"vbg{copy}" in values]
        if len(ordered) != COPIES:
            raise SystemExit(f"term {term}: {len(ordered)} of {COPIES} copies measured")
        mean, sigma = statistics(ordered)
        print(f"{term:<10} {mean:12.5f} {1e3 * sigma:10.2f} {100 * sigma / mean:9.3f} {1e3 * sigma / g:11.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
