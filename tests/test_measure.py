import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

VDD = 1.2
VREF = 0.4
RESET_LEVEL = 1.2


# SYNTHETIC COLUMN
def column_waves(differences, line_gain=0.85, pixel_offset=0.0, tau=20e-9, code=128, bows=None):
    """Waveforms of a column reading one line per pixel difference, 2.5 us apart."""
    step = 1e-9
    starts = [3e-6 + index * 2.5e-6 for index in range(len(differences))]
    end = starts[-1] + 2.5e-6
    # edges fall on whole samples, so no line gains or loses a sample to rounding
    sample = np.arange(round(end / step))
    time = sample * step

    def window(begin, finish=None):
        inside = sample >= round(begin / step)
        return inside if finish is None else inside & (sample < round(finish / step))

    waves = {name: np.zeros_like(time) for name in ("sn", "out", "vref", "valid", "shs", "shr", "ready", "rst_n", "idd")}
    waves["time"] = time
    waves["vref"][:] = VREF
    waves["idd"][:] = 120e-6
    waves["rst_n"][time >= 1e-6] = VDD
    waves["ready"][time >= 2e-6] = VDD
    waves["sn"][:] = RESET_LEVEL
    waves["out"][:] = VREF
    for bit in range(8):
        waves[f"p{bit}"] = np.full_like(time, VDD if code >> bit & 1 else 0.0)
    previous = VREF
    for index, (start, difference) in enumerate(zip(starts, differences)):
        shr = window(start - 1.0e-6, start - 0.7e-6)
        shs = window(start + 0.3e-6, start + 0.6e-6)
        valid = window(start + 0.9e-6, start + 1.1e-6)
        waves["shr"][shr] = VDD
        waves["shs"][shs] = VDD
        waves["valid"][valid] = VDD
        # sense node falls from the end of shr to the end of shs, then resets
        ramp = window(start - 0.7e-6, start + 0.6e-6)
        fraction = (time[ramp] - (start - 0.7e-6)) / 1.3e-6
        waves["sn"][ramp] = RESET_LEVEL - difference * fraction
        hold = window(start + 0.6e-6, start + 1.3e-6)
        waves["sn"][hold] = RESET_LEVEL - difference
        bow = 0.0 if bows is None else bows[index]
        final = VREF + line_gain * (difference + pixel_offset) + bow
        after = window(start + 0.6e-6)
        waves["out"][after] = final + (previous - final) * np.exp(-(time[after] - (start + 0.6e-6)) / tau)
        previous = final
    return waves


def write_waves(path, waves):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")
    return path


# GAIN
def test_gain_of_a_known_column():
    waves = column_waves([0.0, 0.15, 0.3])
    figures = measure.figures_line(waves, VDD)
    assert figures["gain"] == pytest.approx(0.85, abs=2e-3)
    assert figures["pixel_swing_mv"] == pytest.approx(300, abs=1)
    assert figures["idd_ua"] == pytest.approx(120, abs=0.1)


def test_gain_is_the_same_for_a_bright_first_line():
    waves = column_waves([0.3, 0.0])
    assert measure.figures_line(waves, VDD)["gain"] == pytest.approx(0.85, abs=2e-3)


def test_half_gain_is_read_as_half():
    waves = column_waves([0.0, 0.3], line_gain=0.425)
    assert measure.figures_line(waves, VDD)["gain"] == pytest.approx(0.425, abs=2e-3)


def test_no_line_fails():
    waves = column_waves([0.0, 0.3])
    waves["valid"][:] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.figures_line(waves, VDD)


# OFFSET AND CALIBRATION
@pytest.mark.parametrize("offset", [1.5e-3, -1.5e-3])
def test_offset_keeps_its_sign_and_magnitude(offset):
    waves = column_waves([0.0, 0.3], pixel_offset=offset, code=140)
    figures = measure.figures_cal(waves, VDD, step_out=0.57e-3)
    assert figures["offset_mv"] == pytest.approx(1.5, abs=0.02)
    assert figures["offset_signed_mv"] == pytest.approx(offset * 1e3, abs=0.02)
    assert figures["code"] == 140
    expected_untrimmed = offset * 1e3 - 12 * 0.57 / 0.85
    assert figures["offset_untrimmed_mv"] == pytest.approx(expected_untrimmed, abs=0.05)
    assert figures["cal_cycles"] == 10
    # 1.5 mV at the pixel is 1.275 mV at the output, 2.24 steps of 0.57 mV
    assert figures["residual_steps"] == pytest.approx(math.copysign(2.237, offset), abs=0.01)


def test_skipped_lines_are_not_judged():
    waves = column_waves([0.3, 0.0, 0.3], pixel_offset=1e-3)
    waves["out"][waves["time"] < 4.3e-6] += 0.05
    figures = measure.figures_cal(waves, VDD, step_out=0.57e-3, skip=1)
    assert figures["offset_mv"] == pytest.approx(1.0, abs=0.02)
    assert figures["gain"] == pytest.approx(0.85, abs=2e-3)


def test_valid_before_ready_is_no_line():
    waves = column_waves([0.0, 0.3], pixel_offset=1e-3)
    glitch = (waves["time"] > 0.5e-9) & (waves["time"] < 1.5e-9)
    waves["valid"][glitch] = VDD
    waves["ready"][glitch] = VDD
    waves["out"][glitch] = VREF + 0.05
    figures = measure.figures_cal(waves, VDD, step_out=0.57e-3)
    assert figures["offset_mv"] == pytest.approx(1.0, abs=0.02)
    assert figures["gain"] == pytest.approx(0.85, abs=2e-3)
    assert figures["cal_cycles"] == 10


def test_lines_only_before_ready_fail():
    waves = column_waves([0.0, 0.3])
    waves["ready"][:] = 0.0
    waves["ready"][waves["time"] >= 8e-6] = VDD
    with pytest.raises(measure.MeasureError):
        measure.figures_cal(waves, VDD, step_out=0.57e-3)


def test_no_reset_release_fails():
    waves = column_waves([0.0, 0.3])
    waves["rst_n"][:] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.figures_cal(waves, VDD, step_out=0.57e-3)


def test_code_bits_are_read_in_order():
    waves = column_waves([0.0, 0.3], code=0b0000_0011)
    assert measure.figures_cal(waves, VDD, step_out=0.57e-3)["code"] == 3


# SETTLING
def test_settling_of_a_known_time_constant():
    tau = 20e-9
    waves = column_waves([0.0, 0.3], tau=tau)
    # the second line steps by 0.85 * 0.3 V
    expected = tau * math.log(0.85 * 0.3 / 0.5e-3)
    figures = measure.figures_settle(waves, VDD)
    assert figures["settle_ns"] == pytest.approx(expected * 1e9, abs=2)


def test_settling_takes_the_slower_line_in_either_order():
    for differences in ([0.0, 0.3, 0.05], [0.05, 0.0, 0.3]):
        waves = column_waves(differences, tau=20e-9)
        slowest = max(abs(b - a) for a, b in zip([0.0] + differences, differences)) * 0.85
        slowest = max(slowest, abs(differences[0] * 0.85))
        expected = 20e-9 * math.log(slowest / 0.5e-3)
        assert measure.figures_settle(waves, VDD)["settle_ns"] == pytest.approx(expected * 1e9, abs=2)


def test_unsettled_output_fails():
    time = np.linspace(0, 1e-6, 1001)
    signal = np.sin(time * 2e8)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, signal, 0.1e-6, 1e-6, 1e-6)


# LINEARITY
# the inl bench's levels in 32nds of full scale, symmetric about half scale
INL_LEVELS = [0, 1, 2, 3, 4, 6, 8, 12, 16, 20, 24, 26, 28, 29, 30, 31, 32]


def inl_waves(bows):
    return column_waves([level / 32 * 0.3 for level in INL_LEVELS], bows=bows)


def test_one_displaced_level_gives_its_known_nonlinearity():
    bows = [0.0] * 17
    bows[8] = 1e-3
    # a displaced point at the mean level leaves the slope alone and shifts the line by 1/17 of it
    expected = (16 / 17) * 1e-3 / (0.85 * 0.3) * 100
    assert measure.figures_inl(inl_waves(bows), VDD)["inl_pct"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("first, second", [(1e-3, -0.4e-3), (-0.4e-3, 1e-3), (-1e-3, 0.4e-3), (0.4e-3, -1e-3)])
def test_the_worse_of_two_displaced_levels_is_taken_in_either_order(first, second):
    bows = [0.0] * 17
    bows[4] = first
    bows[12] = second
    # levels 4/32 and 28/32 sit 12/32 either side of the mean; sum of squares 2340/1024
    larger, smaller = max(first, second, key=abs), min(first, second, key=abs)
    residual = larger - (first + second) / 17 - 144 / 2340 * (larger - smaller)
    expected = abs(residual) / (0.85 * 0.3) * 100
    assert measure.figures_inl(inl_waves(bows), VDD)["inl_pct"] == pytest.approx(expected, rel=0.01)


def test_a_straight_line_has_no_nonlinearity():
    assert measure.integral_nonlinearity([0, 1, 2, 3], [1, 3, 5, 7]) == pytest.approx(0, abs=1e-9)


def test_swing_and_gain_of_the_ramp():
    figures = measure.figures_inl(inl_waves([0.0] * 17), VDD)
    assert figures["pixel_swing_mv"] == pytest.approx(300, abs=1)
    assert figures["gain"] == pytest.approx(0.85, abs=2e-3)
    assert figures["inl_pct"] < 0.01


@pytest.mark.parametrize("count", [9, 16, 18])
def test_linearity_needs_every_level(count):
    waves = column_waves([index / count * 0.3 for index in range(count)])
    with pytest.raises(measure.MeasureError):
        measure.figures_inl(waves, VDD)


# the inl_modes bench's levels in 16ths of the mode's full scale (0.075 V at gain 4)
MODE_LEVELS = [0, 1, 2, 4, 8, 12, 14, 15, 16]


def test_nine_levels_of_a_mode_give_the_known_nonlinearity():
    bows = [0.0] * 9
    bows[4] = 0.5e-3
    waves = column_waves([level / 16 * 0.075 for level in MODE_LEVELS], bows=bows)
    # a displaced point at the mean level shifts the fitted line by 1/9 of it
    expected = (8 / 9) * 0.5e-3 / (0.85 * 0.075) * 100
    figures = measure.figures_inl(waves, VDD, levels=9)
    assert figures["inl_pct"] == pytest.approx(expected, rel=0.01)
    assert figures["pixel_swing_mv"] == pytest.approx(75, abs=0.5)


@pytest.mark.parametrize("count", [8, 10, 17])
def test_the_mode_deck_needs_its_nine_levels(count):
    waves = column_waves([index / count * 0.075 for index in range(count)])
    with pytest.raises(measure.MeasureError, match="needs 9 levels"):
        measure.figures_inl(waves, VDD, levels=9)


def test_levels_option_reaches_the_inl_figures(tmp_path):
    path = write_waves(tmp_path / "waves.txt", column_waves([level / 16 * 0.075 for level in MODE_LEVELS]))
    assert measure.main(["inl", "--waves", str(path), "--vdd", str(VDD), "--levels", "9"]) == 0
    assert measure.main(["inl", "--waves", str(path), "--vdd", str(VDD)]) == 1


# FILES
def test_round_trip_through_a_file(tmp_path):
    path = write_waves(tmp_path / "waves.txt", column_waves([0.0, 0.3]))
    figures = measure.run("line", path, VDD)
    assert figures["gain"] == pytest.approx(0.85, abs=2e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.run("line", tmp_path / "absent.txt", VDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time out\n0 1\n1e-9 oops\n2e-9 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waves(path, ["out"])


def test_repeated_time_keeps_the_later_sample(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time out\n0 1\n1e-9 2\n1e-9 3\n2e-9 4\n")
    waves = measure.read_waves(path, ["out"])
    assert list(waves["out"]) == [1, 3, 4]


def test_time_running_backwards_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time out\n0 1\n2e-9 2\n1e-9 3\n3e-9 4\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waves(path, ["out"])


def test_missing_column_fails(tmp_path):
    waves = column_waves([0.0, 0.3])
    del waves["sn"]
    path = write_waves(tmp_path / "waves.txt", waves)
    with pytest.raises(measure.MeasureError):
        measure.run("line", path, VDD)


def test_command_exits_non_zero_on_a_bad_file(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("garbage\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "line", "--waves", str(path),
                             "--vdd", "1.2"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "gain" not in result.stdout


def test_ngspice_names_and_supply_sign(tmp_path):
    waves = column_waves([0.0, 0.3])
    renamed = {{"sn": "v(pd)", "out": "v(out)", "vref": "v(vref)", "valid": "v(valid)", "ready": "v(ready)",
                "shs": "v(xcol.shs)", "shr": "v(xcol.shr)", "idd": "i(vdd)"}.get(name, name): values
               for name, values in waves.items()}
    renamed["i(vdd)"] = -renamed["i(vdd)"]
    path = write_waves(tmp_path / "waves.txt", renamed)
    figures = measure.run("line", path, VDD)
    assert figures["gain"] == pytest.approx(0.85, abs=2e-3)
    assert figures["idd_ua"] == pytest.approx(120, abs=0.1)


# GAIN MODES
def two_calibrations(mode, mode_gain, pixel_offset=0.0):
    """Gain 1 over a dark and a full-scale line, then a new reset at the selected mode."""
    first = column_waves([0.0, 0.3])
    second = column_waves([0.0, 0.3 / mode], line_gain=mode_gain, pixel_offset=pixel_offset)
    second["time"] = second["time"] + first["time"][-1] + 1e-9
    for part, bits in ((first, (0, 0)), (second, {1: (0, 0), 2: (1, 0), 4: (0, 1)}[mode])):
        part["gain0"] = np.full_like(part["time"], VDD * bits[0])
        part["gain1"] = np.full_like(part["time"], VDD * bits[1])
    return {name: np.concatenate([first[name], second[name]]) for name in first}


def test_gain_four_of_a_known_column():
    figures = measure.figures_gain(two_calibrations(4, 4 * 0.85, pixel_offset=0.4e-3), VDD)
    assert figures["mode"] == 4
    assert figures["gain_first"] == pytest.approx(0.85, abs=2e-3)
    assert figures["gain"] == pytest.approx(3.4, abs=1e-2)
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=0.3)
    assert figures["offset_signed_mv"] == pytest.approx(0.4, abs=0.02)


@pytest.mark.parametrize("share", [1.02, 0.98])
def test_gain_error_keeps_its_sign(share):
    figures = measure.figures_gain(two_calibrations(2, 2 * 0.85 * share), VDD)
    assert figures["mode"] == 2
    assert figures["gain_error_pct"] == pytest.approx((share - 1) * 100, abs=0.3)


def test_a_unit_left_in_the_loop_halves_the_gain():
    figures = measure.figures_gain(two_calibrations(4, 2 * 0.85), VDD)
    assert figures["gain_error_pct"] == pytest.approx(-50, abs=0.5)


def test_gain_bench_needs_two_calibrations():
    waves = column_waves([0.0, 0.3])
    waves["gain0"] = np.zeros_like(waves["time"])
    waves["gain1"] = np.full_like(waves["time"], VDD)
    with pytest.raises(measure.MeasureError, match="calibrates twice"):
        measure.figures_gain(waves, VDD)


def test_gain_bench_without_gain_pins_fails(tmp_path):
    waves = two_calibrations(4, 4 * 0.85)
    del waves["gain1"]
    path = write_waves(tmp_path / "waves.txt", waves)
    with pytest.raises(measure.MeasureError, match="missing gain1"):
        measure.run("gain", path, VDD)


def test_mode_that_never_left_gain_one_fails():
    waves = two_calibrations(4, 4 * 0.85)
    waves["gain1"][:] = 0.0
    with pytest.raises(measure.MeasureError, match="gain 1 and then"):
        measure.figures_gain(waves, VDD)


# SETTLED BEFORE VALID
def test_valid_error_of_a_slow_output():
    # 0.3 V at 0.85 settles from 0.9 us after the shs edge with tau 100 ns: e^-3 of 255 mV remains at valid
    figures = measure.figures_settle(column_waves([0.0, 0.3], tau=100e-9), VDD)
    assert figures["valid_error_mv"] == pytest.approx(255 * (math.exp(-3) - math.exp(-5)), rel=0.02)
    assert figures["valid_error_signed_mv"] < 0


def test_valid_error_of_a_fast_output_is_small():
    figures = measure.figures_settle(column_waves([0.0, 0.3], tau=20e-9), VDD)
    assert figures["valid_error_mv"] < 0.01
