"""ngspice in batch mode for the command benches."""

import os
import subprocess
import sys
from pathlib import Path

FAILURES = ("Error", "aborted", "Timestep too small")


def run(deck, log_name):
    """Run one deck in its own folder; its log is kept beside it, and any failure stops the bench."""
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (deck.parent / log_name).write_text(log)
    if result.returncode != 0 or any(word in log for word in FAILURES):
        sys.stderr.write(log[-3000:])
        raise SystemExit(f"ngspice failed on {deck}")
    return log


ROOT = Path(__file__).resolve().parent.parent

# the whole macro in its bench fixture, with trim_sar through d_cosim
MACRO_INCLUDES = f""".include {ROOT}/spice/trim_sar.spice
.include {ROOT}/spice/reed_sentry.spice
.include {ROOT}/benches/macro_fixture.spi
.model trim_sar_cosim d_cosim(simulation="{ROOT}/build/cosim/trim_sar_cosim.so")"""


def signoff_settings(hand_hint):
    """Run folder, header, netlist and corner settings that signoff gives a command bench."""
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                 "SIGNOFF_DVDD", "SIGNOFF_TEMP"):
        if name not in os.environ:
            raise SystemExit(f"{name} is not set: run under signoff, or give {hand_hint}")
    settings = {"vdd": float(os.environ["SIGNOFF_VDD"]), "dvdd": float(os.environ["SIGNOFF_DVDD"]),
                "temp": float(os.environ["SIGNOFF_TEMP"])}
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], settings
