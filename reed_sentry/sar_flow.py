"""Place and route of trim_sar in the kit's ORFS flow, timed afterwards at the slow and the fast corner.

Run by signoff as a command bench.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
PRINTED = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OPENROAD_EXE", "SLOW_LIB_FILES", "FAST_LIB_FILES")

# The SDC is read before the SPEF because a load set after the SPEF is timed
# wrongly until the SPEF is read again.
TIMING = """{libs}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_cmd_units -time ns
report_worst_slack -max -digits 4 > {report}
report_worst_slack -min -digits 4 >> {report}
"""


def flow_variables(text):
    """Values of the flow variables asked for with make print-NAME."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"([A-Z_]+): (.*)$", line)
        if match and match.group(1) in PRINTED:
            values[match.group(1)] = match.group(2).strip()
    missing = [name for name in PRINTED if not values.get(name)]
    if missing:
        raise ValueError(f"the flow printed no {', '.join(missing)}")
    return values


def route_violations(log, markers):
    """Violations left by the last detailed route, checked against its marker report."""
    lines = log.splitlines()
    ends = [index for index, line in enumerate(lines) if "[INFO DRT-0198] Complete detail routing." in line]
    if not ends:
        raise ValueError("the route log has no completed detailed route")
    counts = [line for line in lines[:ends[-1]] if "[INFO DRT-0199]" in line]
    if not counts:
        raise ValueError("the route log gives no violation count")
    match = re.search(r"Number of violations = (\S+)\.\s*$", counts[-1])
    if not match:
        raise ValueError(f"unreadable violation count: {counts[-1].strip()}")
    count = int(match.group(1))
    marked = sum(1 for line in markers.splitlines() if line.startswith("violation type:"))
    if marked != count:
        raise ValueError(f"the route log gives {count} violations but the marker report holds {marked}")
    return count


def worst_slack(report):
    """The worse of the setup and the hold slack in one corner's report, in ns."""
    slacks = {}
    for line in report.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)\s*", line)
        if not match:
            raise ValueError(f"unreadable slack line: {line.strip()}")
        kind, value = match.group(1), float(match.group(2))
        if not math.isfinite(value):
            raise ValueError(f"no constrained path behind: {line.strip()}")
        if kind in slacks:
            raise ValueError(f"two {kind} slacks in one report")
        slacks[kind] = value
    for kind in ("max", "min"):
        if kind not in slacks:
            raise ValueError(f"the report has no {kind} slack")
    return min(slacks.values())


def run(command, folder, log_name):
    with open(folder / log_name, "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.stderr.write((folder / log_name).read_text()[-3000:])
        raise SystemExit(f"{command[0]} failed, see {folder / log_name}")


def time_corner(folder, paths, corner):
    """Worst slack of the final layout at one corner, in an openroad session of its own."""
    report = folder / f"timing_{corner}.rpt"
    report.unlink(missing_ok=True)
    results = Path(paths["RESULTS_DIR"])
    libs = "\n".join(f"read_liberty {lib}" for lib in paths[f"{corner.upper()}_LIB_FILES"].split())
    script = folder / f"timing_{corner}.tcl"
    script.write_text(TIMING.format(libs=libs, odb=results / "6_final.odb", sdc=SDC,
                                    spef=results / "6_final.spef", report=report))
    run([paths["OPENROAD_EXE"], "-exit", "-no_init", "-threads", "1", script.name], folder,
        f"timing_{corner}.log")
    return worst_slack(report.read_text())


def main():
    if "FLOW_HOME" not in os.environ:
        raise SystemExit("FLOW_HOME is not set: point it at the ORFS flow folder")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sar_flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    make = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
            "NUM_CORES=2"]

    # a fresh flow, so that no old report can stand in
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)
    run(make, folder, "flow.log")

    printed = subprocess.run(make + ["-s"] + [f"print-{name}" for name in PRINTED],
                             capture_output=True, text=True)
    try:
        if printed.returncode != 0:
            raise ValueError(printed.stderr.strip()[-500:] or "make print failed")
        paths = flow_variables(printed.stdout)
        violations = route_violations((Path(paths["LOG_DIR"]) / "5_2_route.log").read_text(),
                                      (Path(paths["REPORTS_DIR"]) / "5_route_drc.rpt").read_text())
        slacks = {corner: time_corner(folder, paths, corner) for corner in CORNERS}
    except (OSError, ValueError) as error:
        raise SystemExit(f"sar_flow: {error}")

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")


if __name__ == "__main__":
    main()
