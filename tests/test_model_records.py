import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import records  # noqa: E402


def nominal():
    return bench.read_parameters(ROOT / "model/nominal.params")


# OFFSET DRAWS
def test_draw_distribution_known_answer_and_missing_term():
    samples = [{name: 1.0 for name in records.DRAW_NAMES}, {name: 3.0 for name in records.DRAW_NAMES}]
    mean, sigma = records.draw_distribution(samples)["offset_v"]
    assert mean == pytest.approx(2.0) and sigma == pytest.approx(np.sqrt(2.0))
    del samples[1]["trim_step3"]
    with pytest.raises(records.RecordError):
        records.draw_distribution(samples)
    with pytest.raises(records.RecordError):
        records.draw_distribution(samples[:1])


def test_draw_terms_keeps_the_nominal_decision_in_its_column():
    distribution = {name: (1e-3 * (index + 1), 0.0) for index, name in enumerate(records.DRAW_NAMES)}
    rows = records.draw_terms(distribution, 3, 1, 0.285e-3)
    assert rows.shape == (3, 10)
    assert rows[:, 0] == pytest.approx(1e-3) and rows[:, 1] == pytest.approx(0.285e-3)
    assert rows[:, 2] == pytest.approx(2e-3) and rows[:, 9] == pytest.approx(9e-3)


def test_pixel_gain_of_the_equations():
    feedback = 1.5 / 4.6
    assert records.pixel_gain(nominal()) == pytest.approx(0.87 / (1 + 1 / (5000 * feedback)), rel=1e-9)


def test_offset_statistics_counts_both_signs():
    result = records.offset_statistics([0.9e-3, -2.7e-3, 0.09e-3], 0.9)
    assert result["offset_max_mv"] == pytest.approx(3.0)
    assert result["over_limit"] == 1
    assert result["bin_0_to_0.25_mv"] == 1 and result["bin_1_to_1.5_mv"] == 1 and result["bin_over_2_mv"] == 1
    assert records.offset_statistics([-2.7e-3, 0.9e-3], 0.9)["offset_max_mv"] == pytest.approx(3.0)


def test_parse_residuals_fails_on_garbled_or_missing_draws():
    good = "draw 1 code 110 residual_v -2.6e-04 cycles 53\ndraw 2 code 146 residual_v 2.6e-04 cycles 53\n"
    assert records.parse_residuals(good, 2) == [-2.6e-4, 2.6e-4]
    with pytest.raises(records.RecordError):
        records.parse_residuals(good, 3)
    with pytest.raises(records.RecordError):
        records.parse_residuals("draw 1 code 110 residual -2.6e-04\n", 1)


def test_offset_draws_run_on_the_model(tmp_path):
    runs = tmp_path / "runs"
    for index, offset in enumerate((0.004, 0.006)):
        folder = runs / f"s{index}"
        folder.mkdir(parents=True)
        text = (ROOT / "model/nominal.params").read_text().replace("offset_v 0.01", f"offset_v {offset}")
        (folder / "params.txt").write_text(text)
    nominal = tmp_path / "nominal.params"
    nominal.write_text("".join(line + "\n" for line in (ROOT / "model/nominal.params").read_text().splitlines()
                               if not line.startswith(("vdd ", "vref "))))
    result = records.offset(runs, nominal, 20, 1, tmp_path / "out", 1.2)
    assert result["draws"] == 20 and result["samples"] == 2
    # a trimmed offset stays within about half a step at the output
    assert result["offset_max_mv"] < 0.57 / 0.86
    assert result["offset_v_mean_mv"] == pytest.approx(5.0)
