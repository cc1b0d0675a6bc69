"""ngspice in batch mode for the command benches."""

import os
import subprocess
import sys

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
