#!/usr/bin/env python3
"""Mean supply current of the column with its controller, from the supply bench's run folder."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
POWER_SCRIPT = ROOT / "benches" / "lib" / "controller_power.tcl"
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


def total_power(report):
    """Total power in W of one OpenSTA report_power, from its Total row."""
    rows = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})(?:\s+{NUMBER}%)?\s*$",
                      report, re.M)
    if len(rows) != 1:
        raise measure.MeasureError(f"{len(rows)} Total rows in the power report, not one")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise measure.MeasureError(f"power report total {total:g} W is not the sum of its parts")
    return total


def annotated_pins(report):
    """Pins that took their activity from the VCD, as OpenSTA counts them."""
    found = re.findall(r"^Annotated (\d+) pin activities\.\s*$", report, re.M)
    if len(found) != 1 or int(found[0]) == 0:
        raise measure.MeasureError("the VCD annotated no pin of the controller")
    return int(found[0])


def check_session(report):
    """Any OpenSTA warning or error fails, for example a clock period in the VCD off the SDC's."""
    problems = re.findall(r"^\[(?:WARNING|ERROR) STA-\d+\].*$", report, re.M)
    if problems:
        raise measure.MeasureError(f"the power session warns: {problems[0]}")


def controller_power(vcd):
    if not Path(vcd).is_file():
        raise measure.MeasureError(f"{vcd}: no switching activity")
    environment = dict(os.environ, ROOT=str(ROOT), ACTIVITY_VCD=str(vcd))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(POWER_SCRIPT)],
                            capture_output=True, text=True, env=environment, check=False)
    report = result.stdout + result.stderr
    Path(vcd).with_suffix(".power.rpt").write_text(report)
    if result.returncode != 0:
        raise measure.MeasureError(f"OpenSTA exited with {result.returncode}")
    check_session(report)
    return total_power(report), annotated_pins(report)


def figures(column, power, pins, vdd):
    controller = power / vdd
    return {
        "idd_ua": (column + controller) * 1e6,
        "idd_column_ua": column * 1e6,
        "idd_controller_ua": controller * 1e6,
        "controller_share_pct": 100 * controller / (column + controller),
        "controller_pins": pins,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", help="the bench's run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None, help="supply (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        run = Path(args.run or os.environ["SIGNOFF_DIR"])
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        waves = measure.read_waves(run / "waves.txt", ("ready", "idd"))
        column = measure.supply_after_ready(waves, vdd)
        power, pins = controller_power(run / "controller.vcd")
    except KeyError as error:
        print(f"supply: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except measure.MeasureError as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures(column, power, pins, vdd))
    return 0


if __name__ == "__main__":
    sys.exit(main())
