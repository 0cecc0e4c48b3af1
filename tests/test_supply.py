import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import supply  # noqa: E402

REPORT = (ROOT / "tests" / "cases" / "controller_power.rpt").read_text()


# POWER REPORT
def test_total_power_of_a_report():
    assert supply.total_power(REPORT) == pytest.approx(4.65963421e-05, rel=1e-9)


def test_total_row_without_percentages_is_read():
    assert supply.total_power("Total 1.0e-6 2.0e-6 1.0e-7 3.1e-6\n") == pytest.approx(3.1e-6)


def test_missing_total_row_fails():
    garbled = "\n".join(line for line in REPORT.splitlines() if not line.startswith("Total"))
    with pytest.raises(measure.MeasureError, match="0 Total rows"):
        supply.total_power(garbled)


def test_two_total_rows_fail():
    with pytest.raises(measure.MeasureError, match="2 Total rows"):
        supply.total_power(REPORT + "\nTotal 1.0e-6 2.0e-6 1.0e-7 3.1e-6\n")


def test_total_that_is_not_its_sum_fails():
    doubled = REPORT.replace("4.65963421e-05", "9.31926842e-05")
    with pytest.raises(measure.MeasureError, match="not the sum"):
        supply.total_power(doubled)


def test_annotated_pins_are_counted():
    assert supply.annotated_pins(REPORT) == 1053


def test_no_annotated_pin_fails():
    with pytest.raises(measure.MeasureError):
        supply.annotated_pins(REPORT.replace("Annotated 1053 pin", "Annotated 0 pin"))
    with pytest.raises(measure.MeasureError):
        supply.annotated_pins(REPORT.replace("Annotated 1053 pin activities.", ""))


def test_a_warning_of_the_session_fails():
    supply.check_session(REPORT)
    warned = "[WARNING STA-1452] clock clk vcd period 200 differs from SDC clock period 100\n" + REPORT
    with pytest.raises(measure.MeasureError, match="STA-1452"):
        supply.check_session(warned)


def test_missing_activity_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no switching activity"):
        supply.controller_power(tmp_path / "controller.vcd")


# FIGURES
def test_controller_current_is_its_power_over_the_supply():
    figures = supply.figures(150e-6, 60e-6, 1000, 1.2)
    assert figures["idd_controller_ua"] == pytest.approx(50.0)
    assert figures["idd_ua"] == pytest.approx(200.0)
    assert figures["controller_share_pct"] == pytest.approx(25.0)


def waves_with_ready(rise, before, after):
    time = np.linspace(0, 4e-6, 4001)
    ready = np.where(time >= rise, 1.2, 0.0)
    idd = np.where(time >= rise, after, before)
    return {"time": time, "ready": ready, "idd": idd}


def test_column_current_is_taken_after_ready():
    assert measure.supply_after_ready(waves_with_ready(1e-6, 100e-6, 150e-6), 1.2) == pytest.approx(150e-6, rel=1e-2)
    assert measure.supply_after_ready(waves_with_ready(1e-6, 150e-6, 100e-6), 1.2) == pytest.approx(100e-6, rel=1e-2)


def test_column_current_without_ready_fails():
    waves = waves_with_ready(1e-6, 100e-6, 150e-6)
    waves["ready"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError, match="ready never rose"):
        measure.supply_after_ready(waves, 1.2)
