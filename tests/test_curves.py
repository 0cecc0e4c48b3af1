import contextlib
import io
import math
import shutil
import statistics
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


CELL_CASES = {
    "cells_core_extracted.spice": (["cds_amp", "sampler", "trim_array"],
                                   {"cds_amp": "extracted", "trim_array": "extracted"}),
    "cells_core_schematic.spice": (["sampler"], {"cds_amp": "schematic", "trim_array": "schematic"}),
    "cells_amplifier_schematic.spice": (["sampler", "trim_array"],
                                        {"cds_amp": "schematic", "trim_array": "extracted"}),
    "cells_extracted.spice": (["sampler"], {}),
    "cells_schematic.spice": ([], {}),
}


@pytest.mark.parametrize("case", CELL_CASES)
def test_extracted_cells_and_core_of_a_run(tmp_path, case):
    (tmp_path / "cells.spice").write_text((CASES / case).read_text())
    extracted, core = CELL_CASES[case]
    assert curves.extracted_cells(tmp_path) == extracted
    assert curves.core_netlists(tmp_path) == core


def test_a_run_without_its_netlist_fails(tmp_path):
    for read in (curves.extracted_cells, curves.core_netlists):
        with pytest.raises(measure.MeasureError, match="no netlist"):
            read(tmp_path / "nothing")


def test_supply_is_the_last_parameter_of_the_deck():
    assert measure.read_supply(CASES / "run_fast_hot.sp") == 1.32
    with pytest.raises(measure.MeasureError):
        measure.read_supply(CASES / "run_no_supply.sp")
    with pytest.raises(measure.MeasureError):
        measure.read_supply(CASES / "no_such_deck.sp")


# WHOLE SCRIPT
STEP_MV = 0.57


def post_command(step_mv):
    """The post command line that signoff leaves beside a cal run's post.log."""
    return f"cd /repo && bash -e -o pipefail -c 'python3 benches/measure.py cal --step-mv {step_mv:g}'\n"


def fake_run(root, bench, name, waves=None, log=None, cells="cells_core_extracted.spice", step_mv=STEP_MV):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f".param vdd={VDD}\n")
    if bench == "cal":
        (folder / "post.log.cmd").write_text(post_command(step_mv))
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
    for number, corner in enumerate(curves.CORNERS):
        fake_sample(root, corner, 1, 0.3 - 0.1 * number, 126)
        fake_sample(root, corner, 2, -0.2, 138 + number)


def fake_sample(root, corner, number, offset_mv, code, post=None, step_mv=STEP_MV):
    """A cal mismatch sample whose post.log is what measure.py prints for its waves, or a case file."""
    name = f"{corner}_sample_{number}"
    fake_run(root, "cal", name, waves=column_waves([0.0, 0.3], pixel_offset=offset_mv * 1e-3, code=code),
             step_mv=step_mv)
    folder = root / "spec" / "cal" / name
    if post is None:
        waves = measure.read_waves(folder / "waves.txt", measure.REQUIRED["cal"])
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            measure.print_figures(measure.figures_cal(waves, VDD, step_mv * 1e-3))
        (folder / "post.log").write_text(printed.getvalue())
    else:
        (folder / "post.log").write_text((CASES / post).read_text())
    return folder


def as_schematic(root):
    """The same runs with the core as schematic and the sampler still extracted."""
    extracted = (CASES / "cells_core_extracted.spice").read_text()
    for cells in root.glob("spec/*/*/cells.spice"):
        if cells.read_text() == extracted:
            cells.write_text((CASES / "cells_core_schematic.spice").read_text())
    return root


@pytest.fixture(scope="module")
def signoff_runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("signoff") / "runs"
    fake_runs(root)
    return root


@pytest.fixture(scope="module")
def schematic_runs(signoff_runs, tmp_path_factory):
    return as_schematic(Path(shutil.copytree(signoff_runs, tmp_path_factory.mktemp("schematic") / "runs")))


@pytest.fixture
def runs(signoff_runs, tmp_path):
    return Path(shutil.copytree(signoff_runs, tmp_path / "runs"))


def assert_six_small_pictures(folder):
    pictures = sorted(folder.glob("*.png"))
    assert [picture.name for picture in pictures] == sorted(curves.PLOTS)
    assert len(pictures) == 6
    for picture in pictures:
        header = picture.read_bytes()[:24]
        width, height = int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")
        assert (width, height) == (800, 500)
        assert picture.stat().st_size < 100_000


def test_script_writes_six_small_pictures(signoff_runs, tmp_path):
    assert curves.main([str(signoff_runs), "--out", str(tmp_path / "png")]) == 0
    assert_six_small_pictures(tmp_path / "png")


def test_script_draws_the_core_schematic_beside_the_core_extracted(signoff_runs, schematic_runs, tmp_path):
    assert curves.main([str(signoff_runs), "--schematic", str(schematic_runs), "--out", str(tmp_path / "png")]) == 0
    assert_six_small_pictures(tmp_path / "png")


def test_a_core_schematic_folder_alone_is_drawn_as_before(schematic_runs, tmp_path):
    assert curves.main([str(schematic_runs), "--out", str(tmp_path / "png")]) == 0
    assert_six_small_pictures(tmp_path / "png")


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


# CORE EXTRACTED BESIDE CORE SCHEMATIC
def one_run(root, case):
    folder = root / "spec" / "settle" / "slow_cold"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text((CASES / case).read_text())
    return root


def test_a_core_schematic_folder_given_first_fails(schematic_runs, tmp_path, capsys):
    assert curves.main([str(schematic_runs), "--schematic", str(schematic_runs), "--out", str(tmp_path / "png")]) == 1
    assert "no run holds cds_amp or trim_array extracted" in capsys.readouterr().err
    assert not list((tmp_path / "png").glob("*.png"))


def test_a_core_extracted_folder_given_as_schematic_fails(signoff_runs, tmp_path, capsys):
    assert curves.main([str(signoff_runs), "--schematic", str(signoff_runs), "--out", str(tmp_path / "png")]) == 1
    held = "given as --schematic, but the core is extracted in 13 of its runs, first spec/cal/fast_hot_sample_1"
    assert held in capsys.readouterr().err
    assert not list((tmp_path / "png").glob("*.png"))


def test_a_run_with_cds_amp_schematic_makes_the_main_folder_fail(runs, schematic_runs, tmp_path, capsys):
    (runs / "spec" / "settle" / "slow_cold" / "cells.spice").write_text(
        (CASES / "cells_amplifier_schematic.spice").read_text())
    assert curves.main([str(runs), "--schematic", str(schematic_runs), "--out", str(tmp_path / "png")]) == 1
    assert "schematic in 1 of its runs, first spec/settle/slow_cold: cds_amp\n" in capsys.readouterr().err
    assert not list((tmp_path / "png").glob("*.png"))


@pytest.mark.parametrize("case", ["cells_extracted.spice", "cells_core_schematic.spice", "cells_schematic.spice"])
def test_the_sampler_extracted_passes_as_schematic(tmp_path, case):
    curves.require_core_schematic(one_run(tmp_path, case))


@pytest.mark.parametrize("case, cells", [
    ("cells_core_extracted.spice", "cds_amp, trim_array"),
    ("cells_amplifier_schematic.spice", "trim_array"),
])
def test_one_core_cell_extracted_makes_a_schematic_folder_fail(schematic_runs, tmp_path, case, cells):
    runs = Path(shutil.copytree(schematic_runs, tmp_path / "runs"))
    (runs / "spec" / "settle" / "slow_cold" / "cells.spice").write_text((CASES / case).read_text())
    held = rf"extracted in 1 of its runs, first spec/settle/slow_cold: {cells}$"
    with pytest.raises(measure.MeasureError, match=held):
        curves.require_core_schematic(runs)


def test_a_main_folder_needs_the_core_extracted_where_it_is_used(tmp_path):
    curves.require_core_extracted(one_run(tmp_path / "core", "cells_core_extracted.spice"))
    for case in ("cells_extracted.spice", "cells_schematic.spice", "cells_core_schematic.spice"):
        with pytest.raises(measure.MeasureError, match="no run holds cds_amp or trim_array extracted"):
            curves.require_core_extracted(one_run(tmp_path / case, case))


def test_a_run_without_the_core_is_fine_in_either_folder(tmp_path):
    for case in ("cells_core_extracted.spice", "cells_core_schematic.spice"):
        root = one_run(tmp_path / case, case)
        noise = root / "spec" / "noise" / "tt_temp_85"
        noise.mkdir(parents=True)
        (noise / "cells.spice").write_text((CASES / "cells_schematic.spice").read_text())
    curves.require_core_extracted(tmp_path / "cells_core_extracted.spice")
    curves.require_core_schematic(tmp_path / "cells_core_schematic.spice")


def test_a_folder_without_runs_is_neither(tmp_path):
    for check in (curves.require_core_extracted, curves.require_core_schematic):
        with pytest.raises(measure.MeasureError, match="no runs"):
            check(tmp_path)


def case_folders(root, *cases):
    folders = []
    for case in cases:
        folder = root / case
        folder.mkdir()
        (folder / "cells.spice").write_text((CASES / case).read_text())
        folders.append(folder)
    return folders


def test_legend_names_come_from_how_the_curve_holds_the_core(tmp_path):
    extracted, schematic, none = case_folders(
        tmp_path, "cells_core_extracted.spice", "cells_core_schematic.spice", "cells_schematic.spice")
    first = curves.Runs(extracted, "signoff sim", "main folder")
    second = curves.Runs(schematic, "signoff sim", "--schematic folder")
    assert curves.netlist_names([first], [[extracted]]) == [""]
    assert curves.netlist_names([first, second], [[extracted], [schematic]]) == ["core extracted", "core schematic"]
    assert curves.netlist_names([first, second], [[extracted, none], [schematic, none]]) == [
        "core extracted", "core schematic"]
    # the noise bench holds no core, so only the folders tell its runs apart
    assert curves.netlist_names([first, second], [[none], [none]]) == ["main folder", "--schematic folder"]
    assert curves.netlist_names([first, second], [[schematic], [schematic]]) == [
        "core schematic (main folder)", "core schematic (--schematic folder)"]


def test_caption_names_both_runs_and_every_extracted_cell(tmp_path):
    extracted, schematic = case_folders(tmp_path, "cells_core_extracted.spice", "cells_core_schematic.spice")
    sources = [curves.Runs(tmp_path, "signoff run of column (signoff 1.6c)", "main folder"),
               curves.Runs(tmp_path, "signoff sim", "--schematic folder")]
    text = curves.caption(sources, ["core extracted", "core schematic"], [[extracted], [schematic]], "cal at tt")
    assert text.splitlines() == [
        "core extracted: cal at tt, signoff run of column (signoff 1.6c); "
        "cds_amp, sampler, trim_array extracted, other blocks schematic",
        "core schematic: cal at tt, signoff sim; sampler extracted, other blocks schematic",
    ]


# OFFSET HISTOGRAM
def untrimmed_mv(offset_mv, code, step_mv=STEP_MV, line_gain=0.85):
    """The offset before trim as the cal bench derives it, from the offset left and the code."""
    return offset_mv - (code - measure.TRIM_MID_SCALE) * step_mv / line_gain


def test_three_samples_give_their_offsets_back(tmp_path):
    known = {1: (0.3, 126), 2: (-0.2, 140), 3: (0.1, 128)}
    for number, (offset, code) in known.items():
        fake_sample(tmp_path, "tt", number, offset, code)
    spread = curves.offset_spread(tmp_path, corners=("tt",))["tt"]
    assert spread["samples"] == [1, 2, 3]
    assert spread["code"] == [126, 140, 128]
    assert spread["after_mv"] == pytest.approx([0.3, -0.2, 0.1], abs=1e-3)
    before = [untrimmed_mv(offset, code) for offset, code in known.values()]
    assert spread["before_mv"] == pytest.approx(before, abs=0.01)
    assert spread["before_mv"][1] == pytest.approx(-8.247, abs=0.01)
    assert spread["sigma_before_mv"] == pytest.approx(statistics.stdev(before), abs=0.01)
    assert spread["worst_after_mv"] == pytest.approx(0.3, abs=1e-3)


def test_a_known_step_gives_the_known_offset_before_trim(tmp_path):
    for number, step in ((1, 0.64), (2, 1.28)):
        fake_sample(tmp_path / f"step_{number}", "tt", 1, 0.1, 138, step_mv=step)
    once, twice = (curves.sample_offsets(tmp_path / f"step_{number}" / "spec" / "cal" / "tt_sample_1")
                   for number in (1, 2))
    # ten steps above mid-scale at 0.64 mV, over the line gain of 0.85
    assert once["step_mv"] == 0.64
    assert once["before_mv"] == pytest.approx(0.1 - 6.4 / 0.85, abs=0.01)
    assert twice["after_mv"] == pytest.approx(once["after_mv"], abs=1e-6)
    share = once["after_mv"] - once["before_mv"]
    assert twice["after_mv"] - twice["before_mv"] == pytest.approx(2 * share, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_samples_keep_their_numbers_in_either_order(tmp_path, order):
    offsets = [0.4, -0.1][::order]
    for number, offset in zip((2, 10), offsets):
        fake_sample(tmp_path, "slow_cold", number, offset, 120)
    spread = curves.offset_spread(tmp_path, corners=("slow_cold",))["slow_cold"]
    assert spread["samples"] == [2, 10]
    assert spread["after_mv"] == pytest.approx(offsets, abs=1e-3)
    assert spread["worst_after_mv"] == pytest.approx(0.4, abs=1e-3)
    assert spread["sigma_before_mv"] == pytest.approx(0.5 / math.sqrt(2), abs=1e-3)


def test_nominal_run_alone_is_no_mismatch_sample(tmp_path):
    fake_run(tmp_path, "cal", "tt", waves=column_waves([0.0, 0.3]))
    fake_run(tmp_path, "cal", "tt_sample_x", waves=column_waves([0.0, 0.3]))
    with pytest.raises(measure.MeasureError, match="no mismatch sample of cal at tt"):
        curves.offset_spread(tmp_path, corners=("tt",))


def test_one_sample_gives_no_sigma(tmp_path):
    fake_sample(tmp_path, "tt", 1, 0.1, 128)
    with pytest.raises(measure.MeasureError, match="no sigma"):
        curves.offset_spread(tmp_path, corners=("tt",))


def test_a_corner_without_samples_fails(tmp_path):
    for number in (1, 2):
        fake_sample(tmp_path, "tt", number, 0.1, 128)
    with pytest.raises(measure.MeasureError, match="at slow_cold"):
        curves.offset_spread(tmp_path)


@pytest.mark.parametrize("post, match", [
    ("cal_post_truncated.log", "offset_untrimmed_mv was not printed"),
    ("cal_post_error.log", "offset_signed_mv was not printed"),
    ("cal_post_garbled.log", "is no number"),
    ("noise_fast_hot.log", "was not printed"),
])
def test_a_sample_whose_log_lacks_the_figure_fails(tmp_path, post, match):
    fake_sample(tmp_path, "tt", 1, 0.1, 128)
    fake_sample(tmp_path, "tt", 2, 0.2, 130, post=post)
    with pytest.raises(measure.MeasureError, match=match):
        curves.offset_spread(tmp_path, corners=("tt",))


def test_a_log_that_disagrees_with_its_waves_fails(tmp_path):
    folder = fake_sample(tmp_path, "tt", 1, 0.1, 126)
    fake_sample(tmp_path, "tt", 2, 0.2, 130)
    log = folder / "post.log"
    log.write_text(log.read_text().replace("code = 126", "code = 127"))
    with pytest.raises(measure.MeasureError, match="post.log printed code = 127, waves.txt gives 126"):
        curves.offset_spread(tmp_path, corners=("tt",))


@pytest.mark.parametrize("missing", ["waves.txt", "post.log", "run.sp"])
def test_a_sample_without_its_files_fails(tmp_path, missing):
    fake_sample(tmp_path, "tt", 1, 0.1, 128)
    (fake_sample(tmp_path, "tt", 2, 0.2, 130) / missing).unlink()
    with pytest.raises(measure.MeasureError):
        curves.offset_spread(tmp_path, corners=("tt",))


@pytest.mark.parametrize("command, step", [
    (post_command(0.57), 0.57),
    ((CASES / "cal_post_skip_lines.log.cmd").read_text(), 0.64),
    ("python3 benches/measure.py cal --step-mv=0.64\n", 0.64),
], ids=["signoff", "skip_lines", "equals"])
def test_the_step_is_read_from_the_post_command(tmp_path, command, step):
    (tmp_path / "post.log.cmd").write_text(command)
    assert curves.trim_step(tmp_path) == step


@pytest.mark.parametrize("command, match", [
    (None, "no post command, so no trim step"),
    ((CASES / "cal_post_no_step.log.cmd").read_text(), "the post command gives no --step-mv"),
    ((CASES / "cal_post_garbled_step.log.cmd").read_text(), "--step-mv '0,57' is no number"),
    ("python3 benches/measure.py cal --step-mv nan\n", "--step-mv nan is no trim step"),
    ("python3 benches/measure.py cal --step-mv 0.57 --step-mv 0.64\n", "the post command gives --step-mv 2 times"),
], ids=["missing", "no_step", "garbled", "nan", "twice"])
def test_a_post_command_without_a_readable_step_fails(tmp_path, command, match):
    fake_sample(tmp_path, "tt", 1, 0.1, 128)
    folder = fake_sample(tmp_path, "tt", 2, 0.2, 130)
    if command is None:
        (folder / "post.log.cmd").unlink()
    else:
        (folder / "post.log.cmd").write_text(command)
    with pytest.raises(measure.MeasureError, match=f"tt_sample_2/post.log.cmd: {match}"):
        curves.offset_spread(tmp_path, corners=("tt",))


def test_a_step_other_than_the_one_post_log_was_printed_at_fails(tmp_path):
    fake_sample(tmp_path, "tt", 1, 0.1, 126)
    folder = fake_sample(tmp_path, "tt", 2, 0.2, 130)
    (folder / "post.log.cmd").write_text(post_command(0.64))
    with pytest.raises(measure.MeasureError, match="waves.txt gives .* at 0.64 mV a step"):
        curves.offset_spread(tmp_path, corners=("tt",))


def test_two_folders_each_use_their_own_step(tmp_path):
    roots = {0.57: tmp_path / "reference", 0.64: tmp_path / "drawn"}
    for step, root in roots.items():
        for number, code in ((1, 126), (2, 138)):
            fake_sample(root, "tt", number, 0.1, code, step_mv=step)
    for step, root in roots.items():
        spread = curves.offset_spread(root, corners=("tt",))["tt"]
        assert spread["step_mv"] == [step, step]
        assert spread["before_mv"] == pytest.approx([untrimmed_mv(0.1, code, step) for code in (126, 138)], abs=0.01)
    steps = [[0.64, 0.64], [0.57, 0.57]]
    assert curves.step_words(steps, ["core extracted", "core schematic"]) == (
        "0.64 mV (core extracted) / 0.57 mV (core schematic)")
    assert curves.step_words([[0.57], [0.57, 0.57]], ["core extracted", "core schematic"]) == "0.57 mV"
    assert curves.step_words([[0.64, 0.57]], [""]) == "0.57 and 0.64 mV"


def test_the_histogram_names_the_step_of_each_folder(signoff_runs, tmp_path, monkeypatch):
    drawn = Path(shutil.copytree(signoff_runs, tmp_path / "drawn"))
    reference = as_schematic(Path(shutil.copytree(signoff_runs, tmp_path / "reference")))
    for folder in drawn.glob("spec/cal/*_sample_*"):
        number = int(folder.name.rsplit("_", 1)[1])
        corner = folder.name.rsplit("_sample_", 1)[0]
        printed = curves.read_printed(folder / "post.log", ["offset_signed_mv", "code"])
        shutil.rmtree(folder)
        fake_sample(drawn, corner, number, printed["offset_signed_mv"], int(printed["code"]), step_mv=0.64)
    labels = []
    monkeypatch.setattr(curves, "finish", lambda fig, title, source, path: labels.append(
        " ".join(axes.get_xlabel() for axes in fig.axes).replace("\n", " ")))
    sources = [curves.Runs(drawn, "signoff sim", "main folder"),
               curves.Runs(reference, "signoff sim", "--schematic folder")]
    curves.plot_offset_histogram(sources, tmp_path / "histogram.png")
    curves.plot_offset_histogram(sources[1:], tmp_path / "histogram.png")
    assert "less the code's steps of 0.64 mV (core extracted) / 0.57 mV (core schematic) from mid-scale" in labels[0]
    assert "less the code's steps of 0.57 mV from mid-scale" in labels[1]


def test_the_trim_search_needs_the_step_of_its_run(runs, tmp_path):
    (runs / "spec" / "cal" / "tt" / "post.log.cmd").write_text((CASES / "cal_post_no_step.log.cmd").read_text())
    with pytest.raises(measure.MeasureError, match="cal/tt/post.log.cmd: the post command gives no --step-mv"):
        curves.plot_trim_search([curves.Runs(runs, "signoff sim", "main folder")], tmp_path / "search.png")


def test_garbled_waves_of_a_sample_fail(tmp_path):
    fake_sample(tmp_path, "tt", 1, 0.1, 128)
    waves = fake_sample(tmp_path, "tt", 2, 0.2, 130) / "waves.txt"
    lines = waves.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    waves.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="unparsed line"):
        curves.offset_spread(tmp_path, corners=("tt",))


@pytest.mark.parametrize("values", [[-3.0, 1.0, 2.0], [2.0, 1.0, -3.0]])
def test_bins_are_symmetric_and_hold_every_value(values):
    edges = curves.symmetric_edges(values)
    assert len(edges) == curves.HISTOGRAM_BINS + 1
    assert edges[0] == pytest.approx(-edges[-1])
    assert edges[-1] == pytest.approx(3.15)
    assert np.histogram(values, edges)[0].sum() == 3


def test_bins_of_no_offset_or_no_number_fail():
    assert curves.symmetric_edges([0.0, 0.0])[-1] == 1
    for values in ([], [0.1, float("nan")]):
        with pytest.raises(measure.MeasureError):
            curves.symmetric_edges(values)
