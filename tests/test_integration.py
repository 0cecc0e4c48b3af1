import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import integration  # noqa: E402
import measure  # noqa: E402
from test_measure import VDD, column_waves, write_waves  # noqa: E402


def run(integration_us, dark_mv, bright_mv):
    return {"integration_us": integration_us, "dark_mv": dark_mv, "bright_mv": bright_mv}


SHORT = run(1.3, 1.0, 267.0)
LONG = run(8.8, 3.5, 268.0)


# ERROR AND LONGEST INTEGRATION
def test_known_error_and_longest_integration():
    figures = integration.integration_error(SHORT, LONG)
    # full scale 266 mV; the dark output moves 2.5 mV and the full-scale output 1 mV over 7.5 us
    assert figures["full_scale_mv"] == pytest.approx(266.0)
    assert figures["dark_change_pct"] == pytest.approx(0.93985, rel=1e-4)
    assert figures["bright_change_pct"] == pytest.approx(0.37594, rel=1e-4)
    assert figures["response_change_pct"] == pytest.approx(-0.56391, rel=1e-4)
    assert figures["rate_pct_per_us"] == pytest.approx(0.125313, rel=1e-4)
    assert figures["longest_us"] == pytest.approx(3.99, abs=0.01)


def test_runs_in_either_order():
    assert integration.integration_error(LONG, SHORT) == integration.integration_error(SHORT, LONG)


@pytest.mark.parametrize("dark, bright", [(3.5, 265.0), (-2.0, 267.0 + 4.0)])
def test_the_larger_change_sets_the_rate(dark, bright):
    figures = integration.integration_error(SHORT, run(8.8, dark, bright))
    worst = max(abs(figures["dark_change_pct"]), abs(figures["bright_change_pct"]))
    assert figures["rate_pct_per_us"] == pytest.approx(worst / 7.5)
    assert worst == pytest.approx(max(abs(dark - 1.0), abs(bright - 267.0)) / 266 * 100)


def test_a_falling_dark_output_keeps_its_sign():
    figures = integration.integration_error(SHORT, run(8.8, -1.5, 267.0))
    assert figures["dark_change_pct"] == pytest.approx(-2.5 / 266 * 100)


def test_twice_the_extra_time_halves_the_rate():
    near = integration.integration_error(SHORT, LONG)
    far = integration.integration_error(SHORT, run(16.3, 3.5, 268.0))
    assert far["rate_pct_per_us"] == pytest.approx(near["rate_pct_per_us"] / 2)
    assert far["longest_us"] == pytest.approx(2 * near["longest_us"])


def test_no_change_has_no_limit():
    assert integration.integration_error(SHORT, run(8.8, 1.0, 267.0))["longest_us"] == float("inf")


def test_nearly_equal_integrations_fail():
    with pytest.raises(measure.MeasureError):
        integration.integration_error(SHORT, run(1.5, 3.5, 268.0))


def test_no_full_scale_line_fails():
    with pytest.raises(measure.MeasureError):
        integration.integration_error(run(1.3, 1.0, 50.0), LONG)


# PER-RUN FIGURES
def test_figures_of_one_run():
    figures = measure.figures_integration(column_waves([0.0, 0.0, 0.3]), VDD)
    assert figures["integration_us"] == pytest.approx(1.3, abs=2e-3)
    assert figures["dark_mv"] == pytest.approx(0.0, abs=0.05)
    assert figures["bright_mv"] == pytest.approx(255.0, abs=0.5)
    assert figures["sn_bright_mv"] == pytest.approx(300.0, abs=0.5)


def test_a_run_needs_three_lines():
    with pytest.raises(measure.MeasureError):
        measure.figures_integration(column_waves([0.0, 0.3]), VDD)


# RUN FOLDERS
def fake_run(root, name, differences):
    folder = root / "spec" / "integration" / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f".param vdd={VDD}\n")
    write_waves(folder / "waves.txt", column_waves(differences))


def test_runs_are_grouped_by_corner(tmp_path):
    fake_run(tmp_path, "fast_hot_temp_85_tline_2.5u", [0.0, 0.0, 0.3])
    fake_run(tmp_path, "fast_hot_temp_85_tline_10u", [0.0, 0.0, 0.3])
    runs = integration.read_runs(tmp_path)
    assert list(runs) == ["fast_hot_temp_85"]
    assert len(runs["fast_hot_temp_85"]) == 2


def test_a_lone_run_or_no_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        integration.read_runs(tmp_path)
    fake_run(tmp_path, "tt_temp_85_tline_2.5u", [0.0, 0.0, 0.3])
    with pytest.raises(measure.MeasureError):
        integration.read_runs(tmp_path)
    assert integration.main([str(tmp_path)]) == 1
