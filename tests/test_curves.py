import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))

import curves  # noqa: E402
import measure  # noqa: E402
from test_measure import INL_LEVELS, VDD, column_waves, write_waves  # noqa: E402


# INL RESIDUAL
def test_a_raised_middle_level_gives_its_known_residual():
    pixel = [-2, -1, 0, 1, 2]
    output = [2 * x for x in pixel]
    output[2] += 1
    # slope 2, intercept 0.2, full scale 2 x 4 = 8
    expected = [-2.5, -2.5, 10.0, -2.5, -2.5]
    assert curves.linearity_residual(pixel, output) == pytest.approx(expected)


def test_a_lowered_level_keeps_its_sign():
    pixel = [-2, -1, 0, 1, 2]
    output = [2 * x for x in pixel]
    output[2] -= 1
    assert curves.linearity_residual(pixel, output)[2] == pytest.approx(-10.0)


def test_level_order_does_not_change_the_residual():
    pixel = np.array([0.0, 0.1, 0.2, 0.25, 0.3])
    output = 0.85 * pixel + np.array([0, 1e-3, -2e-3, 0.5e-3, 0])
    forward = curves.linearity_residual(pixel, output)
    backward = curves.linearity_residual(pixel[::-1], output[::-1])
    assert backward[::-1] == pytest.approx(forward)


def test_the_largest_residual_is_the_bench_nonlinearity():
    pixel = np.linspace(0, 0.3, 17)
    output = 0.85 * pixel + 4e-3 * (pixel - 0.15) ** 2 / 0.15 ** 2
    largest = np.max(np.abs(curves.linearity_residual(pixel, output)))
    assert largest == pytest.approx(measure.integral_nonlinearity(pixel, output), rel=1e-9)


@pytest.mark.parametrize("pixel, output", [
    ([0.0, 0.3], [0.0, 0.25]),
    ([0.0, 0.1, 0.2], [0.0, 0.1]),
    ([0.0, 0.1, float("nan")], [0.0, 0.1, 0.2]),
    ([0.1, 0.1, 0.1], [0.0, 0.1, 0.2]),
])
def test_too_few_or_unreadable_levels_fail(pixel, output):
    with pytest.raises(measure.MeasureError):
        curves.linearity_residual(pixel, output)


# TRANSFER CURVE
def test_transfer_is_ordered_by_the_pixel_difference():
    differences = [level / 32 * 0.3 for level in INL_LEVELS][::-1]
    pixel, output = curves.transfer(column_waves(differences), VDD)
    assert np.all(np.diff(pixel) > 0)
    assert pixel[-1] == pytest.approx(300, abs=0.5)
    assert output == pytest.approx(0.85 * pixel, abs=0.2)


def test_transfer_needs_every_level():
    with pytest.raises(measure.MeasureError):
        curves.transfer(column_waves([level / 32 * 0.3 for level in INL_LEVELS[:-1]]), VDD)


# NOISE TERMS
def test_noise_terms_of_a_run():
    values = curves.noise_terms(CASES / "noise_fast_hot.log")
    assert values["readout_uv"] == pytest.approx(290.308)
    assert values["reset_uv"] == pytest.approx(227.001)
    assert values["vn_pix_uv"] == pytest.approx(396.476)


def test_noise_totals_at_every_gain():
    assert curves.mode_totals(CASES / "noise_modes_fast_hot.log") == pytest.approx({2: 295.851, 4: 278.027})


def test_noise_log_without_the_gain_modes_fails():
    with pytest.raises(measure.MeasureError, match="readout_g2_uv was not printed"):
        curves.mode_totals(CASES / "noise_fast_hot.log")


def test_gain_four_total_not_in_quadrature_fails(tmp_path):
    log = tmp_path / "run.log"
    text = (CASES / "noise_modes_fast_hot.log").read_text()
    log.write_text(text.replace("vn_pix_g4_uv = 278.027", "vn_pix_g4_uv = 290"))
    with pytest.raises(measure.MeasureError, match="at gain 4"):
        curves.mode_totals(log)


@pytest.mark.parametrize("case", [
    "noise_missing_term.log",
    "noise_garbled.log",
    "noise_not_a_number.log",
    "noise_total_not_in_quadrature.log",
    "no_such_file.log",
])
def test_bad_noise_logs_fail(case):
    with pytest.raises(measure.MeasureError):
        curves.noise_terms(CASES / case)


# SETTLING
def test_steps_and_settling_of_a_known_time_constant():
    tau = 20e-9
    traces = curves.settling_traces(column_waves([0.0, 0.3, 0.0], tau=tau), VDD)
    step = 0.85 * 0.3
    assert [trace["step_mv"] for trace in traces] == pytest.approx([0, step * 1e3, -step * 1e3], abs=0.5)
    expected = tau * math.log(step / 0.5e-3) * 1e9
    assert traces[1]["settle_ns"] == pytest.approx(expected, abs=2)
    assert traces[2]["settle_ns"] == pytest.approx(expected, abs=2)
    assert traces[1]["error_mv"][0] == pytest.approx(-step * 1e3, abs=0.5)
    assert traces[1]["time_ns"][0] == pytest.approx(0, abs=1)


def test_twice_the_time_constant_takes_twice_as_long():
    fast = curves.settling_traces(column_waves([0.0, 0.3], tau=20e-9), VDD)[1]["settle_ns"]
    slow = curves.settling_traces(column_waves([0.0, 0.3], tau=40e-9), VDD)[1]["settle_ns"]
    assert slow == pytest.approx(2 * fast, rel=0.03)


@pytest.mark.parametrize("order", [1, -1])
def test_full_scale_steps_and_the_slowest_in_either_order(order):
    traces = [
        {"step_mv": 250.0, "settle_ns": 100.0},
        {"step_mv": -240.0, "settle_ns": 150.0},
        {"step_mv": 5.0, "settle_ns": 300.0},
    ][::order]
    chosen, slowest = curves.full_scale_steps(traces)
    assert sorted(trace["step_mv"] for trace in chosen) == [-240.0, 250.0]
    assert slowest["settle_ns"] == 150.0


def test_no_step_fails():
    with pytest.raises(measure.MeasureError):
        curves.full_scale_steps([{"step_mv": 0.0, "settle_ns": 0.0}])


# TRIM SEARCH
def test_plate_code_reads_p0_as_the_least_bit():
    waves = column_waves([0.0, 0.3], code=0b1000_0010)
    assert set(curves.code_trace(waves, VDD)) == {130}


def test_plate_code_threshold_is_half_the_supply():
    waves = column_waves([0.0, 0.3], code=0)
    waves["p7"][:] = 0.6 * VDD
    waves["p6"][:] = 0.4 * VDD
    assert set(curves.code_trace(waves, VDD)) == {128}


def test_missing_plate_fails():
    waves = column_waves([0.0, 0.3])
    del waves["p3"]
    with pytest.raises(measure.MeasureError):
        curves.code_trace(waves, VDD)


def test_search_window_skips_a_ready_glitch_before_reset_release():
    waves = column_waves([0.0, 0.3])
    waves["ready"][(waves["time"] > 0.5e-9) & (waves["time"] < 1.5e-9)] = VDD
    start, ready = curves.search_window(waves, VDD)
    assert start == pytest.approx(1e-6, abs=1e-9)
    assert ready == pytest.approx(2e-6, abs=1e-9)


def test_ready_before_reset_release_alone_fails():
    waves = column_waves([0.0, 0.3])
    waves["ready"][:] = VDD
    with pytest.raises(measure.MeasureError):
        curves.search_window(waves, VDD)


# RUN FOLDERS
def test_netlist_words():
    assert curves.netlist_words([]) == "schematic"
    assert curves.netlist_words(["sampler"]) == "sampler extracted, other blocks schematic"


def test_extracted_cells_of_a_run(tmp_path):
    for case, expected in (("cells_extracted.spice", ["sampler"]), ("cells_schematic.spice", [])):
        folder = tmp_path / case
        folder.mkdir()
        (folder / "cells.spice").write_text((CASES / case).read_text())
        assert curves.extracted_cells(folder) == expected
    with pytest.raises(measure.MeasureError):
        curves.extracted_cells(tmp_path / "nothing")


def test_supply_is_the_last_parameter_of_the_deck():
    assert measure.read_supply(CASES / "run_fast_hot.sp") == 1.32
    with pytest.raises(measure.MeasureError):
        measure.read_supply(CASES / "run_no_supply.sp")
    with pytest.raises(measure.MeasureError):
        measure.read_supply(CASES / "no_such_deck.sp")


# WHOLE SCRIPT
def fake_run(root, bench, name, waves=None, log=None, cells="cells_extracted.spice"):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f".param vdd={VDD}\n")
    (folder / "cells.spice").write_text((CASES / cells).read_text())
    if waves is not None:
        # inl_modes is the inl deck at other levels, measured by measure.py inl
        required = measure.REQUIRED["inl" if bench == "inl_modes" else bench]
        write_waves(folder / "waves.txt", {name: waves[name] for name in ("time", *required)})
    if log is not None:
        (folder / "run.log").write_text((CASES / log).read_text())


# the inl_modes deck's levels in 16ths of the mode's full scale
MODE_LEVELS = [0, 1, 2, 4, 8, 12, 14, 15, 16]


def fake_mode_runs(root, bows=None):
    for gain in (2, 4):
        levels = [level / 16 * 0.3 / gain for level in MODE_LEVELS]
        fake_run(root, "inl_modes", f"fast_hot_gain_{gain}", waves=column_waves(levels, line_gain=0.85 * gain, bows=bows))


def fake_runs(root):
    levels = [level / 32 * 0.3 for level in INL_LEVELS]
    for corner in curves.CORNERS:
        fake_run(root, "inl", corner, waves=column_waves(levels))
        fake_run(root, "noise", f"{corner}_temp_85", log="noise_modes_fast_hot.log", cells="cells_schematic.spice")
    fake_mode_runs(root)
    fake_run(root, "settle", "slow_cold", waves=column_waves([0.0, 0.3, 0.0]))
    fake_run(root, "cal", "tt", waves=column_waves([0.0, 0.3], pixel_offset=0.2e-3, code=130))


@pytest.fixture(scope="module")
def signoff_runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("signoff") / "runs"
    fake_runs(root)
    return root


@pytest.fixture
def runs(signoff_runs, tmp_path):
    return Path(shutil.copytree(signoff_runs, tmp_path / "runs"))


def test_script_writes_five_small_pictures(signoff_runs, tmp_path):
    assert curves.main([str(signoff_runs), "--out", str(tmp_path / "png")]) == 0
    pictures = sorted((tmp_path / "png").glob("*.png"))
    assert [picture.name for picture in pictures] == sorted(curves.PLOTS)
    for picture in pictures:
        header = picture.read_bytes()[:24]
        width, height = int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")
        assert (width, height) == (800, 500)
        assert picture.stat().st_size < 100_000


def test_script_fails_on_a_missing_corner(runs, tmp_path):
    (runs / "spec" / "inl" / "fast_hot" / "waves.txt").unlink()
    assert curves.main([str(runs), "--out", str(tmp_path / "png")]) == 1


def test_script_fails_on_a_missing_gain_mode(runs, tmp_path, capsys):
    shutil.rmtree(runs / "spec" / "inl_modes" / "fast_hot_gain_4")
    assert curves.main([str(runs), "--out", str(tmp_path / "png")]) == 1
    assert "no run of inl_modes at fast_hot_gain_4" in capsys.readouterr().err
    assert not (tmp_path / "png" / "curve_modes.png").exists()


def test_script_fails_on_an_unreadable_report(runs, tmp_path):
    (runs / "report.json").write_text("{not json")
    assert curves.main([str(runs), "--out", str(tmp_path / "png")]) == 1


def test_run_is_named_from_its_report(tmp_path):
    assert curves.run_words(tmp_path) == "signoff sim"
    (tmp_path / "report.json").write_text('{"name": "column", "version": "1.6c", "verdict": "OPEN"}')
    assert curves.run_words(tmp_path) == "signoff run of column (signoff 1.6c)"


# GAIN MODES
def test_a_mode_run_with_the_gain_1_level_count_fails(runs):
    shutil.rmtree(runs / "spec" / "inl_modes" / "fast_hot_gain_2")
    fake_run(runs, "inl_modes", "fast_hot_gain_2",
             waves=column_waves([level / 32 * 0.15 for level in INL_LEVELS], line_gain=1.7))
    with pytest.raises(measure.MeasureError, match="needs 9 levels, 17 read"):
        curves.mode_transfers(runs)


def test_mode_runs_are_named_by_their_gain(signoff_runs):
    assert [curves.gain_conditions(gain) for gain in curves.GAINS] == ["", "_gain_2", "_gain_4"]
    modes = curves.mode_transfers(signoff_runs)
    assert [mode["folder"].name for mode in modes.values()] == ["fast_hot", "fast_hot_gain_2", "fast_hot_gain_4"]
    for gain, mode in modes.items():
        assert np.ptp(mode["pixel_mv"]) == pytest.approx(300 / gain, abs=0.5)
        assert np.ptp(mode["output_mv"]) == pytest.approx(255, abs=0.5)


def test_bowed_gain_mode_residual_in_its_own_full_scale(tmp_path):
    # A bow symmetric about mid-scale with zero mean over the levels leaves the least-squares line
    # of the unbowed column, so the residual is the bow over the 255 mV full scale of every mode.
    share = np.array(MODE_LEVELS) / 16
    bow = 4 * share * (1 - share)
    bows = 1e-3 * (bow - bow.mean())
    fake_run(tmp_path, "inl", "fast_hot", waves=column_waves([0.3 * level / 32 for level in INL_LEVELS]))
    fake_mode_runs(tmp_path, bows=bows)
    modes = curves.mode_transfers(tmp_path)
    expected = bows / (0.85 * 0.3) * 100
    for gain in (2, 4):
        assert modes[gain]["residual_pct"] == pytest.approx(expected, abs=2e-3)
    assert np.max(np.abs(modes[4]["residual_pct"])) == pytest.approx(0.225, abs=0.005)
    assert np.max(np.abs(modes[1]["residual_pct"])) < 2e-3


def test_missing_gain_four_run_fails(runs):
    shutil.rmtree(runs / "spec" / "inl_modes" / "fast_hot_gain_4")
    with pytest.raises(measure.MeasureError, match="fast_hot_gain_4"):
        curves.mode_transfers(runs)
