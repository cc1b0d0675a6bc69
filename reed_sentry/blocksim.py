"""Run a block design bench by hand at one corner.

The deck is copied into build/blocks/NAME/CORNER/ beside the kit's .spiceinit,
a corner header and the leaf netlists, then ngspice runs it in batch mode.
The deck includes "header.spi" and "cells.spice" itself.
"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from reed_sentry.corners import header

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    deck = Path(args.deck).resolve()
    if not deck.is_file():
        raise SystemExit(f"no deck {deck}")

    run = ROOT / "build" / "blocks" / deck.stem / args.corner
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit / ".spiceinit", run / ".spiceinit")
    (run / "header.spi").write_text(header(args.corner, kit / "models"))
    netlists = sorted((ROOT / "build" / "netlist").glob("*.spice"))
    (run / "cells.spice").write_text("".join(p.read_text() + "\n" for p in netlists))
    shutil.copy(deck, run / deck.name)

    env = dict(os.environ, PDK="ihp-sg13g2", ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, env=env,
                            capture_output=True, text=True)
    (run / "run.log").write_text(result.stdout + result.stderr)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
