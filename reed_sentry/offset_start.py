"""Cold start of the whole macro with the bandgap amplifier's offset forced both ways.

The offset is a threshold shift (delvto) on the input device at the amplifier's
na input. The drawn bandgap splits that device into fingers with names given
by the extraction, so the devices are found in the netlist being simulated:
every sg13_hv_pmos of the bandgap cell whose gate is na.

Run by signoff as a command bench.
"""

import os
import re
from pathlib import Path

from reed_sentry import ngspice, post

ROOT = Path(__file__).resolve().parent.parent
OFFSET = 0.01
INSTANCE = "xf.xdut.xbg"

DECK = """reed-sentry cold start with the bandgap amplifier's offset forced both ways
.include {header}
.include {netlist}
{macro}

* DVDD12 up first, AVDD33 ramps from 0 V in 10 us with PD low
vavdd avdd 0 pwl(0 0 2u 0 12u {{vdd}})
vdvdd dvdd 0 pwl(0 0 1u {{dvdd}})
vpd pd 0 0
vtm tm 0 0
vtclk tclk 0 0
vtrim4 trim4 0 {{dvdd}}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xf avdd dvdd pd tm tclk trim4 trim3 trim2 trim1 trim0 rstn bod33 bod12 tc4 tc3 tc2 tc1 tc0
+ macro_fixture

* The input pair (20u/2u) has 1.0 mV sigma of threshold mismatch and the NMOS
* mirror adds about 1.2 mV at the input, so 3 sigma is near 4.7 mV. The na
* side is moved by +10 mV and then by -10 mV.
* Every rail is at 0 V at t = 0, so each run starts there (uic): KLU's operating
* point search failed at slow_cold with the switched logic rail in the macro.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{plus}
save v(xf.avdd33) v(xf.dvdd12) v(rstn) v(xf.xdut.vbg)
tran 0.1u 50u 0 50n uic
wrdata offset_plus.txt v(xf.avdd33) v(xf.dvdd12) v(rstn) v(xf.xdut.vbg)
reset
{minus}
save v(xf.avdd33) v(xf.dvdd12) v(rstn) v(xf.xdut.vbg)
tran 0.1u 50u 0 50n uic
wrdata offset_minus.txt v(xf.avdd33) v(xf.dvdd12) v(rstn) v(xf.xdut.vbg)
.endc
.end
"""


def netlist_text(path, depth=0):
    """A netlist file with the files it includes, one level of .include at a time."""
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if match and depth < 3:
            included = Path(match.group(1))
            if not included.is_absolute():
                included = path.parent / included
            lines += netlist_text(included, depth + 1)
        else:
            lines.append(line)
    return lines


def input_devices(lines, cell="bandgap", gate="na"):
    """Names of the cell's sg13_hv_pmos devices whose gate is the given net."""
    inside, names = False, []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and "sg13_hv_pmos" in fields[1:7]:
            if len(fields) > 2 and fields[2] == gate:
                names.append(fields[0].lower())
    if not names:
        raise ValueError(f"no sg13_hv_pmos with its gate on {gate} in subcircuit {cell}")
    return names


def alters(names, offset):
    return "\n".join(f"alter @n.{INSTANCE}.{name}.nsg13_hv_pmos[delvto] = {offset:g}" for name in names)


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            raise SystemExit(f"{name} is not set: run under signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    names = input_devices(netlist_text(netlist))
    deck = folder / "offset_start.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist, macro=ngspice.MACRO_INCLUDES,
                                plus=alters(names, OFFSET), minus=alters(names, -OFFSET)))
    ngspice.run(deck, "offset_start.log")
    print(f"offset_devices = {len(names)}")
    post.offset_start(folder)


if __name__ == "__main__":
    main()
