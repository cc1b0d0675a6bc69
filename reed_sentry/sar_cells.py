"""Write trim_sar's gate netlist from yosys as a SPICE subcircuit of kit cells.

usage: python3 -m reed_sentry.sar_cells NETLIST.json OUT.spice
"""

import json
import os
import re
import sys
from pathlib import Path

TOP = "trim_sar"
NAME = "trim_sar_cells"
SUPPLY, GROUND = "DVDD12", "VSS"

# subcircuit port, RTL port and bit
PORTS = [("TCLK", "tclk", 0), ("TM", "tm", 0), ("PD", "pd", 0), ("SW_READY", "sw_ready", 0)]
PORTS += [(f"TRIM{bit}", "trim", bit) for bit in range(4, -1, -1)]
PORTS += [("BOD33", "bod33", 0)]
INPUTS = len(PORTS)
PORTS += [(f"CODE{bit}", "code", bit) for bit in range(4, -1, -1)]
PORTS += [(f"TCODE{bit}", "tcode", bit) for bit in range(4, -1, -1)]
PORTS += [("SEARCH", "search", 0)]


def kit_ports(path):
    """Port order of every .subckt in the kit's SPICE file."""
    order = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            order[words[1]] = words[2:]
    return order


def node_names(module):
    """A SPICE node for every bit: ports first, then named wires, then n<bit>."""
    names = {}
    for port, wire, bit in PORTS:
        if wire not in module["ports"]:
            raise SystemExit(f"{TOP} has no port {wire}")
        net = module["ports"][wire]["bits"][bit]
        if isinstance(net, str):
            raise SystemExit(f"{port} is tied to the constant {net}: map constants to tie cells")
        if net in names:
            raise SystemExit(f"{port} and {names[net]} are one net: buffer one of them")
        names[net] = port
    for wire, info in sorted(module["netnames"].items()):
        if info["hide_name"]:
            continue
        for bit, net in enumerate(info["bits"]):
            label = wire if len(info["bits"]) == 1 else f"{wire}_{bit}"
            label = re.sub(r"\W", "_", label)
            if not isinstance(net, str):
                names.setdefault(net, label)
    taken = {}
    for net, label in names.items():
        if taken.setdefault(label.lower(), net) != net:
            raise SystemExit(f"two nets would be named {label}")
    return names


def subcircuit(netlist, order):
    module = netlist["modules"].get(TOP)
    if module is None:
        raise SystemExit(f"the netlist has no module {TOP}")
    names = node_names(module)

    def node(net):
        if isinstance(net, str):
            raise SystemExit(f"a cell input is tied to the constant {net}: map constants to tie cells")
        return names.setdefault(net, f"n{net}")

    lines = ["* Generated from rtl/trim_sar.sv by yosys (flow/synth_cells.tcl) and reed_sentry/sar_cells.py, do not edit",
             f".subckt {NAME} {SUPPLY} {GROUND} " + " ".join(port for port, _, _ in PORTS[:INPUTS]),
             "+ " + " ".join(port for port, _, _ in PORTS[INPUTS:])]
    for index, cell in enumerate(module["cells"].values()):
        kind = cell["type"]
        if kind not in order:
            raise SystemExit(f"{kind} is not a kit cell")
        pins = {"VDD": SUPPLY, "VSS": GROUND}
        for pin, bits in cell["connections"].items():
            if len(bits) != 1:
                raise SystemExit(f"{kind} pin {pin} has {len(bits)} bits")
            pins[pin] = node(bits[0])
        if set(pins) != set(order[kind]):
            raise SystemExit(f"{kind} has pins {sorted(pins)}, the kit's {order[kind]}")
        lines.append(f"x{index} " + " ".join(pins[pin] for pin in order[kind]) + f" {kind}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    source, out = Path(argv[0]), Path(argv[1])
    text = subcircuit(json.loads(source.read_text()), kit_ports(kit))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)


if __name__ == "__main__":
    main()
