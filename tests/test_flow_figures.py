import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/flow"
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def as_corner(text, corner):
    return text.replace("Corner: slow", f"Corner: {corner}").replace("Corner: fast", f"Corner: {corner}")


def work_folder(tmp_path, slow="slow.rpt", fast="fast.rpt", drc=None, log="antenna_clean.log"):
    """An ORFS work folder holding the reports that figures.py reads."""
    reports = tmp_path / "reports" / figures.RUN
    logs = tmp_path / "logs" / figures.RUN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "7_column_slow.rpt").write_text(as_corner(case(slow), "slow"))
    (reports / "7_column_fast.rpt").write_text(as_corner(case(fast), "fast"))
    (reports / "7_column_drc.rpt").write_text(case(drc) if drc else "")
    shutil.copy(CASES / log, logs / "7_column.log")
    return tmp_path


# KNOWN ANSWERS
def test_slow_corner_of_the_first_run():
    assert figures.corner_slacks(case("slow.rpt"), "slow") == (39.0034, 0.2928)


def test_whole_folder(tmp_path):
    assert figures.figures(work_folder(tmp_path)) == (0, 39.0034, 0.1232)


def test_violations_add_up(tmp_path):
    folder = work_folder(tmp_path, drc="drc_three.rpt", log="antenna_two_nets.log")
    assert figures.figures(folder)[0] == 5


# SIGN, UNIT AND SWAP
def test_negative_setup_stays_negative_and_apart_from_hold():
    assert figures.corner_slacks(case("violated.rpt"), "slow") == (-1.25, 0.35)


def test_picoseconds_are_scaled():
    setup, hold = figures.corner_slacks(case("picoseconds.rpt"), "slow")
    assert setup == pytest.approx(2.5)
    assert hold == pytest.approx(0.12)


def test_printed_figures_keep_the_sign(tmp_path):
    folder = work_folder(tmp_path, fast="violated.rpt")
    result = subprocess.run([sys.executable, str(ROOT / "flow/figures.py"), str(folder)],
                            capture_output=True, text=True, check=True)
    assert result.stdout.splitlines() == ["violations = 0", "setup_slack_ns = -1.2500", "hold_slack_ns = 0.2928"]


# WORST OF TWO CORNERS
@pytest.mark.parametrize("slow, fast", [("violated.rpt", "slow.rpt"), ("slow.rpt", "violated.rpt")])
def test_worst_corner_in_either_order(tmp_path, slow, fast):
    assert figures.figures(work_folder(tmp_path, slow=slow, fast=fast)) == (0, -1.25, 0.2928)


@pytest.mark.parametrize("slow, fast", [("fast.rpt", "picoseconds.rpt"), ("picoseconds.rpt", "fast.rpt")])
def test_worst_hold_in_either_order(tmp_path, slow, fast):
    _, setup, hold = figures.figures(work_folder(tmp_path, slow=slow, fast=fast))
    assert setup == pytest.approx(2.5)
    assert hold == pytest.approx(0.12)


# MISSING AND GARBLED REPORTS
@pytest.mark.parametrize("name", ["truncated.rpt", "sign_lost.rpt", "no_paths.rpt", "drc_three.rpt"])
def test_garbled_timing_report_fails(name):
    with pytest.raises(figures.ReportError):
        figures.corner_slacks(case(name), "slow")


def test_report_of_another_corner_fails():
    with pytest.raises(figures.ReportError):
        figures.corner_slacks(case("fast.rpt"), "slow")


def test_garbled_drc_report_fails():
    with pytest.raises(figures.ReportError):
        figures.drc_count(case("drc_garbled.rpt"))


def test_log_without_antenna_check_fails():
    with pytest.raises(figures.ReportError):
        figures.antenna_count(case("antenna_missing.log"))


def test_constraint_warning_fails(tmp_path):
    with pytest.raises(figures.ReportError):
        figures.figures(work_folder(tmp_path, log="sdc_warning.log"))


def test_missing_report_exits_non_zero(tmp_path):
    folder = work_folder(tmp_path)
    (folder / "reports" / figures.RUN / "7_column_fast.rpt").unlink()
    result = subprocess.run([sys.executable, str(ROOT / "flow/figures.py"), str(folder)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
