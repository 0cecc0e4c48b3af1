import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import extract  # noqa: E402
from extract import ExtractError  # noqa: E402

CASES = ROOT / "tests/cases/extract"


def follower(u):
    return 0.74 + 0.86 * u - 0.12 * u**2 + 0.3 * u**3


def leakage(u):
    return 80e-12 + 30e-12 * u


def write_sweep(path, rows):
    lines = [" v-sweep           v(col)            i(vmeter)        "]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def sweep(tmp_path):
    u = np.round(np.arange(-0.45, 0.0501, 0.005), 6)
    return write_sweep(tmp_path / "pixel_dc.txt", zip(u, follower(u), leakage(u)))


def capacitance_rows(c0, c1, c2):
    return [[f"{u:g}", f"{c0 + c1 * u + c2 * u * u:.9g}"] for u in extract.SN_LEVELS]


# READERS
def test_figures_are_read_by_name_and_the_last_value_counts():
    log = (CASES / "pixel.log").read_text()
    assert extract.read_figures(log, ["sn_reset_v"], "pixel") == {"sn_reset_v": pytest.approx(1.21601)}
    assert extract.read_figures("a = 1\na = 2\n", ["a"], "deck")["a"] == 2


@pytest.mark.parametrize("case, name", [("caps_missing.log", "cap_x_out"), ("caps_nan.log", "ota_gain")])
def test_a_missing_or_nan_figure_fails(case, name):
    with pytest.raises(ExtractError, match=name):
        extract.read_figures((CASES / case).read_text(), [name], "caps")


def test_a_garbled_figure_fails():
    with pytest.raises(ExtractError, match="not a number"):
        extract.read_figures("offset_v = -1.0e-3x\n", ["offset_v"], "offset")


def test_a_failed_simulation_fails_even_with_figures():
    with pytest.raises(ExtractError, match="Timestep too small"):
        extract.check_log("offset", (CASES / "failed.log").read_text(), 0, {})


def test_a_nonzero_exit_fails():
    with pytest.raises(ExtractError, match="exited"):
        extract.check_log("pixel", (CASES / "pixel.log").read_text(), 1, {})


def test_a_log_without_cpu_time_is_taken_as_cut_short():
    with pytest.raises(ExtractError, match="cpu_s"):
        extract.check_log("caps", "cap_hr_br = 1.5e-12\n", 0, {})


def test_rows_need_their_width():
    with pytest.raises(ExtractError, match="fields"):
        extract.read_rows("hold_point r 0.3 0.29\n", "hold_point", 4, "hold")
    with pytest.raises(ExtractError, match="no hold_point"):
        extract.read_rows("cpu_s = 1\n", "hold_point", 4, "hold")


def test_table_columns_by_name(sweep):
    table = extract.read_table(sweep, ["v(col)", "i(vmeter)"])
    assert table["v(col)"][0] == pytest.approx(follower(-0.45))
    with pytest.raises(ExtractError, match="no column"):
        extract.read_table(sweep, ["v(sn)"])


def test_truncated_or_nan_table_fails(sweep, tmp_path):
    lines = sweep.read_text().splitlines()
    truncated = tmp_path / "truncated.txt"
    truncated.write_text("\n".join(lines[:40]) + "\n" + lines[40][:20] + "\n")
    with pytest.raises(ExtractError, match="fields"):
        extract.read_table(truncated, ["v(col)"])
    lines[30] = lines[30].rsplit(" ", 1)[0] + " nan"
    garbled = tmp_path / "nan.txt"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(ExtractError, match="nan"):
        extract.read_table(garbled, ["i(vmeter)"])
    with pytest.raises(ExtractError, match="missing"):
        extract.read_table(tmp_path / "absent.txt", ["v(col)"])


# FITS
def test_sense_node_fits_recover_known_polynomials(sweep):
    table = extract.read_table(sweep, ["v(col)", "i(vmeter)"])
    result = extract.sense_node(table, capacitance_rows(25.5e-15, -2e-15, 3e-15))
    assert [result[f"fol{k}"] for k in range(4)] == pytest.approx([0.74, 0.86, -0.12, 0.3], abs=1e-6)
    assert result["sn_leak0"] == pytest.approx(80e-12, rel=1e-6)
    assert result["sn_leak1"] == pytest.approx(30e-12, rel=1e-6)
    assert result["sn_cap0"] == pytest.approx(25.5e-15, rel=1e-6)
    assert result["sn_cap1"] == pytest.approx(-2e-15, rel=1e-5)
    assert result["sn_cap2"] == pytest.approx(3e-15, rel=1e-5)


def test_sense_node_fit_ignores_points_outside_the_range(tmp_path):
    u = np.round(np.arange(-0.6, 0.2001, 0.005), 6)
    col = np.where((u < -0.45) | (u > 0.05), 0.0, follower(u))
    path = write_sweep(tmp_path / "wide.txt", zip(u, col, leakage(u)))
    result = extract.sense_node(extract.read_table(path, ["v(col)", "i(vmeter)"]),
                                capacitance_rows(25e-15, 0, 0))
    assert result["fol1"] == pytest.approx(0.86, abs=1e-6)


def test_sense_node_sweep_must_span_the_range(tmp_path):
    u = np.round(np.arange(-0.3, 0.0501, 0.005), 6)
    path = write_sweep(tmp_path / "short.txt", zip(u, follower(u), leakage(u)))
    with pytest.raises(ExtractError, match="span"):
        extract.sense_node(extract.read_table(path, ["v(col)", "i(vmeter)"]), capacitance_rows(25e-15, 0, 0))


def test_sense_node_needs_capacitance_levels(sweep):
    table = extract.read_table(sweep, ["v(col)", "i(vmeter)"])
    with pytest.raises(ExtractError, match="four"):
        extract.sense_node(table, capacitance_rows(25e-15, 0, 0)[:3])


def test_hold_lines_recover_gain_and_shift():
    rows = []
    for column in (0.3, 0.6, 0.9):
        rows.append(["r", f"{column}", f"{-0.8e-3 + 0.998 * column:.9f}", "0.4"])
        rows.append(["s", f"{column}", f"{-1.1e-3 + 0.997 * column:.9f}", "0"])
    result = extract.hold_lines(rows)
    assert result["hold_gain_r"] == pytest.approx(0.998, abs=1e-7)
    assert result["hold_shift_r"] == pytest.approx(-0.8e-3, abs=1e-8)
    assert result["hold_gain_s"] == pytest.approx(0.997, abs=1e-7)
    assert result["hold_shift_s"] == pytest.approx(-1.1e-3, abs=1e-8)


def test_hold_from_the_simulated_log():
    rows = extract.read_rows((CASES / "hold.log").read_text(), "hold_point", 4, "hold")
    result = extract.hold_lines(rows)
    assert 0.99 < result["hold_gain_r"] < 1.0
    assert -2e-3 < result["hold_shift_s"] < 0


def test_hold_with_a_level_missing_fails():
    rows = extract.read_rows((CASES / "hold_truncated.log").read_text(), "hold_point", 4, "hold")
    with pytest.raises(ExtractError, match="levels on side s"):
        extract.hold_lines(rows)


def test_capacitances_from_known_ports():
    figures = {"cap_hr_br": 1.5e-12, "cap_x_out": 1.4e-12, "cap_hs_total": 1.56e-12, "cap_hs_br": 2e-15,
               "cap_hs_open": 3e-15, "cap_x_total": 2.1e-12, "cap_br_total": 1.55e-12,
               "cap_br_hr": 1.5e-12, "cap_br_hs": 2e-15}
    result = extract.capacitances(figures)
    assert result["c_r"] == pytest.approx(1.5e-12)
    assert result["c_f"] == pytest.approx(1.4e-12)
    assert result["c_s"] == pytest.approx(1.561e-12)
    assert result["c_x"] == pytest.approx(0.697e-12 + 0.048e-12)


def test_capacitances_from_the_simulated_log():
    log = (CASES / "caps.log").read_text()
    names = ["cap_hr_br", "cap_x_total", "cap_hs_open", "cap_hs_total", "cap_hs_br", "cap_x_out",
             "cap_br_total", "cap_br_hr", "cap_br_hs"]
    result = extract.capacitances(extract.read_figures(log, names, "caps"))
    assert result["c_s"] == pytest.approx(1.5483e-12, rel=1e-3)
    assert result["c_x"] == pytest.approx(0.653e-12, rel=1e-2)


def test_trim_steps_divide_charge_by_the_feedback_capacitor():
    charges = [0.85e-15 * 2**bit for bit in range(8)]
    steps = extract.trim_steps(charges, 1.5e-12)
    assert steps["trim_step0"] == pytest.approx(0.5667e-3, rel=1e-3)
    assert steps["trim_step7"] == pytest.approx(128 * 0.5667e-3, rel=1e-3)
    with pytest.raises(ExtractError):
        extract.trim_steps(charges[:7], 1.5e-12)
    with pytest.raises(ExtractError):
        extract.trim_steps(charges, 0.0)


def test_decision_voltage_half_a_step_above_the_zero():
    # the design point, and a grid reading a quarter step either way
    assert extract.decision_voltage(0.0, 0.57) == pytest.approx(0.285e-3)
    assert extract.decision_voltage(0.125, 0.57) == pytest.approx(0.35625e-3)
    assert extract.decision_voltage(-0.625, 0.57) == pytest.approx(-0.07125e-3)
    # the step is printed in mV, the parameter is in V
    assert extract.decision_voltage(0.0, 1.14) == pytest.approx(2 * extract.decision_voltage(0.0, 0.57))


def test_decision_voltage_rejects_a_bad_step_or_offset():
    with pytest.raises(ExtractError, match="not positive"):
        extract.decision_voltage(0.0, -0.57)
    with pytest.raises(ExtractError, match="outside"):
        extract.decision_voltage(1.5, 0.57)


def test_compare_deck_takes_the_corner_header_and_netlist():
    text = extract.compare_deck()
    lines = text.splitlines()
    assert lines[1] == ".include @HEADER@" and lines[2] == ".include @NETLIST@"
    assert "$ROOT" not in text and "$PDK_ROOT" not in text
    assert "decision_offset_steps" in text
    assert "\ntran 0.2n " not in text and text.count("\ntran 1n ") == 2


# SANITY
def plausible():
    parameters = {
        "sn_reset_v": 1.216, "sn_cap0": 25.5e-15, "sn_cap1": -2e-15, "sn_cap2": 3e-15,
        "sn_leak0": 95e-12, "sn_leak1": 70e-12, "fol0": 0.742, "fol1": 0.85, "fol2": -0.03, "fol3": 0.1,
        "hold_gain_r": 0.998, "hold_shift_r": -0.8e-3, "hold_gain_s": 0.998, "hold_shift_s": -1e-3,
        "c_r": 1.544e-12, "c_s": 1.548e-12, "c_f": 1.493e-12, "c_x": 0.653e-12,
        "ota_gain": 7976, "ota_gbw_hz": 4.27e7, "offset_v": -1.03e-3, "offset_col_v": 0.742,
        "decision_v": -0.23e-3,
    }
    parameters.update({f"trim_step{bit}": 0.5646e-3 * 2**bit for bit in range(8)})
    return parameters


def test_plausible_parameters_pass():
    extract.check(plausible(), 1.2)


def test_a_mismatch_sample_may_leave_out_only_the_decision():
    parameters = plausible()
    del parameters["decision_v"]
    extract.check(parameters, 1.2, tuple(name for name in extract.PARAMETER_ORDER if name != "decision_v"))
    with pytest.raises(ExtractError, match="decision_v"):
        extract.check(parameters, 1.2)


@pytest.mark.parametrize("name, factor", [("c_f", 2.0), ("c_r", 0.5), ("fol1", -1.0), ("trim_step0", 2.0),
                                          ("hold_gain_s", 0.5), ("ota_gain", 1e-2), ("sn_cap0", 2.0)])
def test_a_factor_of_two_or_a_sign_fails(name, factor):
    parameters = plausible()
    parameters[name] *= factor
    with pytest.raises(ExtractError, match=name):
        extract.check(parameters, 1.2)


def test_a_trim_bit_off_its_binary_weight_fails():
    parameters = plausible()
    parameters["trim_step5"] *= 1.3
    with pytest.raises(ExtractError, match="trim_step5"):
        extract.check(parameters, 1.2)


def test_nan_or_missing_parameter_fails():
    parameters = plausible()
    parameters["offset_v"] = math.nan
    with pytest.raises(ExtractError, match="offset_v"):
        extract.check(parameters, 1.2)
    parameters = plausible()
    del parameters["decision_v"]
    with pytest.raises(ExtractError, match="decision_v"):
        extract.check(parameters, 1.2)


def test_parameter_file_has_one_line_each(tmp_path):
    path = tmp_path / "params.txt"
    extract.write_parameters(path, plausible())
    lines = path.read_text().splitlines()
    assert len(lines) == len(extract.PARAMETER_ORDER)
    name, value = lines[0].split()
    assert name == "sn_reset_v" and float(value) == pytest.approx(1.216)


def test_command_without_the_netlist_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "pixel.log"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert extract.main(["--out", str(tmp_path / "params.txt"), "--workdir", str(tmp_path)]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err
    assert not (tmp_path / "params.txt").exists()
