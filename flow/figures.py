import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
RUN = Path("ihp-sg13g2/column_ctrl/base")
TIME_UNITS = {"ns": 1.0, "ps": 1e-3}


class ReportError(Exception):
    pass


def time_scale(text):
    """Nanoseconds per unit of the report, from its report_units block."""
    found = re.findall(r"^\s*time 1(\w+)\s*$", text, re.M)
    if len(found) != 1 or found[0] not in TIME_UNITS:
        raise ReportError(f"no single time unit of ns or ps (found {found})")
    return TIME_UNITS[found[0]]


def corner_slacks(text, corner):
    """Worst setup and hold slack in ns of one corner's report_checks, as (setup, hold)."""
    scale = time_scale(text)
    slacks = {"max": [], "min": []}
    for block in re.split(r"^(?=Startpoint:)", text, flags=re.M)[1:]:
        kind = re.findall(r"^Path Type: (\w+)\s*$", block, re.M)
        seen = re.findall(r"^Corner: (\S+)\s*$", block, re.M)
        slack = re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", block, re.M)
        if len(kind) != 1 or kind[0] not in slacks or len(slack) != 1:
            raise ReportError(f"{corner}: a path without one type and one slack")
        if seen != [corner]:
            raise ReportError(f"{corner}: a path of corner {seen}")
        value, verdict = slack[0]

        # The verdict and the printed sign must agree, so a lost minus sign is caught.
        if value.startswith("-") != (verdict == "VIOLATED"):
            raise ReportError(f"{corner}: slack {value} marked {verdict}")
        slacks[kind[0]].append(float(value) * scale)

    if not slacks["max"] or not slacks["min"]:
        raise ReportError(f"{corner}: no setup or no hold path")
    return min(slacks["max"]), min(slacks["min"])


def drc_count(text):
    """Violations in a DRC report of the detailed router. An empty report means none."""
    if not text.strip():
        return 0
    count = len(re.findall(r"^violation type:", text, re.M))
    if count == 0:
        raise ReportError("DRC report holds no violation entries")
    return count


def antenna_count(log):
    """Nets that break the antenna rule, from the one check_antennas of the log."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if len(found) != 1:
        raise ReportError(f"{len(found)} antenna checks in the report log, not one")
    return int(found[0])


def check_constraints(log):
    """Any OpenSTA warning in the report session, such as a port that matches nothing, fails."""
    warnings = re.findall(r"^\[WARNING STA-\d+\].*$", log, re.M)
    if warnings:
        raise ReportError(f"the report session warns: {warnings[0]}")


def figures(work):
    """violations, worst setup and worst hold slack of a finished ORFS work folder."""
    reports = Path(work) / "reports" / RUN
    log = Path(work) / "logs" / RUN / "7_column.log"
    setup, hold = [], []
    for corner in CORNERS:
        corner_setup, corner_hold = corner_slacks((reports / f"7_column_{corner}.rpt").read_text(), corner)
        setup.append(corner_setup)
        hold.append(corner_hold)
    session = log.read_text()
    check_constraints(session)
    violations = drc_count((reports / "7_column_drc.rpt").read_text()) + antenna_count(session)
    return violations, min(setup), min(hold)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("work", help="WORK_HOME of the ORFS run")
    arguments = parser.parse_args()
    try:
        violations, setup, hold = figures(arguments.work)
    except (OSError, ReportError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
