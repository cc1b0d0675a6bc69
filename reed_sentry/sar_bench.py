"""Self-checking Verilator bench and Icarus reset tests of trim_sar.

The failures figure counts the failed checks of both benches. The reset tests
include wakes from a switched-off rail with every flop unknown, whose searches
must match a clean one.

Both are built and run in $SIGNOFF_DIR, or in build/sar_bench/ by hand, and
their logs stay there. A tool that fails or a log without its result line
stops the bench, so a check that could not run never reads as a pass.

Run by signoff as a command bench, or by hand: python3 -m reed_sentry.sar_bench
"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_sar.sv"
BENCH = ROOT / "benches" / "sar" / "trim_sar_tb.sv"
RESET_BENCH = ROOT / "benches" / "sar" / "trim_sar_reset_tb.sv"
OUTPUT_BITS = 10

# Every delay in the bench is non-zero at run time, which Verilator cannot
# prove for delays held in variables.
VERILATOR = ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", "1",
             "--top-module", "trim_sar_tb", "--Mdir", "verilator"]


def result_line(text, name):
    """N of the one line "name = N" in a log. Any other line that starts
    with the name is garbled."""
    values = []
    for line in text.splitlines():
        if not line.startswith(name):
            continue
        match = re.fullmatch(rf"{re.escape(name)} = (\d+)", line.rstrip())
        if not match:
            raise ValueError(f"garbled result line: {line!r}")
        values.append(int(match.group(1)))
    if len(values) != 1:
        raise ValueError(f"expected one '{name} = N' line, found {len(values)}")
    return values[0]


def bench_failures(text):
    """Failed checks of a bench log, which must match its FAIL lines."""
    count = result_line(text, "failures")
    listed = sum(line.startswith("FAIL") for line in text.splitlines())
    if listed != count:
        raise ValueError(f"failures = {count} but the log has {listed} FAIL lines")
    return count


def unknown_outputs(text):
    """Output bits of code and tcode left unknown after reset."""
    count = result_line(text, "unknown_outputs")
    if count > OUTPUT_BITS:
        raise ValueError(f"unknown_outputs = {count}, but there are only {OUTPUT_BITS} output bits")
    return count


def run(command, folder, log):
    """Run a tool in the folder, keep its output in the log and return it."""
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise SystemExit(f"cannot run {command[0]}: {error}")
    (folder / log).write_text(result.stdout)
    if result.returncode != 0:
        raise SystemExit(f"{command[0]} failed with exit code {result.returncode}, see {folder / log}")
    return result.stdout


def read(parse, text, log):
    try:
        return parse(text)
    except ValueError as error:
        raise SystemExit(f"{log}: {error}")


def main():
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "sar_bench"
    folder.mkdir(parents=True, exist_ok=True)

    run(VERILATOR + [str(BENCH), str(RTL)], folder, "verilator.log")
    bench_log = run([str(folder / "verilator" / "Vtrim_sar_tb")], folder, "trim_sar_tb.log")
    failures = read(bench_failures, bench_log, "trim_sar_tb.log")

    run(["iverilog", "-g2012", "-o", "trim_sar_reset_tb.vvp", str(RESET_BENCH), str(RTL)],
        folder, "iverilog.log")
    reset_log = run(["vvp", "-n", "trim_sar_reset_tb.vvp"], folder, "trim_sar_reset_tb.log")
    unknown = read(unknown_outputs, reset_log, "trim_sar_reset_tb.log")
    failures += read(bench_failures, reset_log, "trim_sar_reset_tb.log")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
