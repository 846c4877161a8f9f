#!/usr/bin/env python3
"""Route violations, corner slack and supply current of the routed rangectl: flow/report.py RUN_DIR"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = Path("results/sky130hd/rangectl/base")
LIBERTY_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# Both ends of -20 to 85 C at each voltage. The flow repairs at the cold files only.
CORNERS = {
    "slow": ("ss_n40C_1v40", "ss_100C_1v40"),
    "fast": ("ff_n40C_1v95", "ff_100C_1v95"),
}

SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
TIME_UNIT = re.compile(r"^\s*time (\S+)$")
DRC_LINES = (
    re.compile(r"^violation type: \S.*$"),
    re.compile(r"^\tsrcs:( \S+)*$"),
    re.compile(r"^\tbbox = \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) - \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) on Layer \S+$"),
)
DRC_MARKERS = re.compile(r"^drc markers (\d+)$")

# The estimate's Liberty file: typical devices at 1.8 V and 25 C
POWER_CORNER = ("tt_025C_1v80", 1.8)
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$")


class ReportError(Exception):
    pass


def parse_slack(text):
    """Worst setup and hold slack in ns from the log of flow/corner.tcl."""
    slack = {}
    units = []
    setup_report = None
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if "[ERROR" in line or line.startswith("Error"):
            raise ReportError(f"openroad error: {line.strip()}")
        if "[WARNING STA-" in line:
            raise ReportError(f"timing warning: {line.strip()}")
        if line == "check_setup begin":
            setup_report = number
        elif line == "check_setup end":
            if setup_report is None:
                raise ReportError("check_setup end without its begin")
            complaints = [entry for entry in lines[setup_report + 1:number] if entry.strip()]
            if complaints:
                raise ReportError(f"check_setup: {complaints[0].strip()}")
            setup_report = -1
        unit = TIME_UNIT.match(line)
        if unit:
            units.append(unit.group(1))
        if line.startswith("worst slack"):
            match = SLACK.match(line)
            if not match:
                raise ReportError(f"unparsed slack line: {line!r}")
            kind = match.group(1)
            if kind in slack:
                raise ReportError(f"worst slack {kind} reported twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise ReportError(f"unparsed slack value: {line!r}") from None
            if not math.isfinite(value) or abs(value) > 1e6:
                raise ReportError(f"no timed path behind {line!r}")
            slack[kind] = value

    if units != ["1ns"]:
        raise ReportError(f"time unit {units or 'missing'}, expected 1ns")
    if setup_report != -1:
        raise ReportError("check_setup report missing or cut off")
    for kind in ("max", "min"):
        if kind not in slack:
            raise ReportError(f"worst slack {kind} missing")
    return slack["max"], slack["min"]


def parse_drc(report, log):
    """Violation count of a check_drc report, which must agree with the marker count in its log."""
    violations = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if not any(pattern.match(line) for pattern in DRC_LINES):
            raise ReportError(f"unparsed DRC line: {line!r}")
        if line.startswith("violation type:"):
            violations += 1

    markers = [DRC_MARKERS.match(line) for line in log.splitlines()]
    markers = [int(match.group(1)) for match in markers if match]
    if len(markers) != 1:
        raise ReportError("DRC marker count missing from the check_drc log")
    if markers[0] != violations:
        raise ReportError(f"check_drc gave {markers[0]} markers but its report lists {violations}")
    return violations


def parse_power(text):
    """Total power in W from the log of flow/power.tcl, checked against its three parts."""
    for line in text.splitlines():
        if "[ERROR" in line or line.startswith("Error"):
            raise ReportError(f"openroad error: {line.strip()}")
    if not any(line.rstrip().endswith("Power (Watts)") for line in text.splitlines()):
        raise ReportError("report_power's header in Watts missing")
    totals = [POWER_TOTAL.match(line) for line in text.splitlines() if line.startswith("Total")]
    if len(totals) != 1 or totals[0] is None:
        raise ReportError("report_power's Total line missing, repeated or unparsed")
    try:
        internal, switching, leakage, total = (float(value) for value in totals[0].groups())
    except ValueError:
        raise ReportError(f"unparsed power values: {totals[0].group(0)!r}") from None
    parts = internal + switching + leakage
    if not (total > 0 and math.isclose(parts, total, rel_tol=1e-3)):
        raise ReportError(f"power total {total} is not the sum of its parts {parts}")
    return total


def worst_by_corner(slacks):
    """Worst of setup and hold over the Liberty files of each corner."""
    figures = {}
    for corner, names in CORNERS.items():
        missing = [name for name in names if name not in slacks]
        if missing:
            raise ReportError(f"no timing at {', '.join(missing)}")
        figures[corner] = min(min(slacks[name]) for name in names)
    return figures


def openroad(script, environment, log):
    command = ["openroad", "-no_init", "-threads", "1", "-exit", str(ROOT / "flow" / script)]
    try:
        result = subprocess.run(
            command, env={**os.environ, **environment}, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True
        )
    except OSError as error:
        raise ReportError(f"openroad did not start: {error}") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise ReportError(f"openroad {script} exited {result.returncode}, see {log}")
    return result.stdout


def measure(run_dir):
    results = run_dir / RESULTS
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise ReportError(f"{results / name} missing: the flow did not finish")
    logs = run_dir / "report"
    logs.mkdir(exist_ok=True)

    drc_report = logs / "drc.rpt"
    drc_report.unlink(missing_ok=True)
    drc_log = openroad("drc.tcl", {"DRC_RESULTS": str(results), "DRC_REPORT": str(drc_report)}, logs / "drc.log")
    if not drc_report.is_file():
        raise ReportError(f"check_drc wrote no {drc_report}")
    violations = parse_drc(drc_report.read_text(), drc_log)

    slacks = {}
    for name in (name for names in CORNERS.values() for name in names):
        liberty = LIBERTY_DIR / f"sky130_fd_sc_hd__{name}.lib"
        if not liberty.is_file():
            raise ReportError(f"{liberty} missing")
        environment = {
            "CORNER_RESULTS": str(results),
            "CORNER_LIBERTY": str(liberty),
            "CORNER_SDC": str(ROOT / "flow" / "constraint.sdc"),
        }
        slacks[name] = parse_slack(openroad("corner.tcl", environment, logs / f"{name}.log"))
        print(f"{name}: setup {slacks[name][0]:.4f} ns, hold {slacks[name][1]:.4f} ns", file=sys.stderr)

    name, volts = POWER_CORNER
    environment = {
        "POWER_RESULTS": str(results),
        "POWER_LIBERTY": str(LIBERTY_DIR / f"sky130_fd_sc_hd__{name}.lib"),
    }
    current = parse_power(openroad("power.tcl", environment, logs / "power.log")) / volts

    return violations, worst_by_corner(slacks), current


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", type=Path)
    arguments = parser.parse_args()
    try:
        violations, slack, current = measure(arguments.run_dir.resolve())
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"supply_current_na = {current * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
