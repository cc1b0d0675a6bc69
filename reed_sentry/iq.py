"""Supply currents of the macro, with the leakage of trim_sar's gate netlist in power-down.

The macro runs trim_sar through d_cosim, which has no leakage, so the gate
netlist from yosys is simulated on the kit's cells in a deck of its own, behind
its header and with its output clamps, and its power-down current is added. In
one deck with the macro it cost four times as much and stalled under KLU.

Run by signoff as a command bench.
"""

import os
from pathlib import Path

from reed_sentry import ngspice, post

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "build" / "netlist" / "trim_sar_cells.spice"
SLEEP_CELLS = [ROOT / "build" / "netlist" / f"{name}.spice" for name in ("logic_header", "output_clamp")]


def deck_text(body, includes):
    """A bench body with the corner's includes after its title line, and $ROOT filled in."""
    lines = body.replace("$ROOT", str(ROOT)).splitlines()
    return "\n".join(lines[:1] + [f".include {path}" for path in includes] + lines[1:]) + "\n"


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        if name not in os.environ:
            raise SystemExit(f"{name} is not set: run under signoff")
    for path in [CELLS] + SLEEP_CELLS:
        if not path.exists():
            raise SystemExit(f"no {path}: run make netlists")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

    macro = folder / "iq.sp"
    macro.write_text(deck_text((ROOT / "benches" / "iq.sp").read_text(), [header, netlist]))
    ngspice.run(macro, "iq.log")
    cells = folder / "sar_cells.sp"
    cells.write_text(deck_text((ROOT / "benches" / "iq_sar_cells.sp").read_text(), [header, stdcells, CELLS] + SLEEP_CELLS))
    ngspice.run(cells, "sar_cells.log")
    post.iq(folder)


if __name__ == "__main__":
    main()
