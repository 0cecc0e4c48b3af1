import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
import measure  # noqa: E402

NOMINAL = ROOT / "model/nominal.params"
CASES = ROOT / "tests/cases"


def record(pixel, out, vref=0.4):
    return measure.Line(valid_rise=0, valid_fall=0, shs_fall=0, shr_fall=0, reset_level=1.2,
                        signal_level=1.2 - pixel, out=out, vref=vref, code=128)


# DECK ASSEMBLY
def test_assemble_inlines_project_includes_and_root(tmp_path):
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib/inner.sp").write_text('.model m d_cosim sim_args=["$ROOT/x.vvp"]\n.include lib/leaf.sp\n')
    (tmp_path / "lib/leaf.sp").write_text("rleaf a b 1k\n")
    text = bench.assemble("title\n.include /abs/kit.lib\n.include lib/inner.sp\n", tmp_path)
    assert ".include /abs/kit.lib" in text
    assert f'sim_args=["{tmp_path}/x.vvp"]' in text
    assert "rleaf a b 1k" in text
    assert ".include lib/" not in text


def test_assemble_fails_on_a_missing_include(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.assemble(".include lib/none.sp\n", tmp_path)


# FULL SCALE
def test_full_scale_current_on_a_fixed_capacitance():
    # 0.3 V on 15 fF in 1.3 us
    params = bench.read_parameters(NOMINAL)
    assert bench.full_scale_current(params) == pytest.approx(0.3 * 15e-15 / 1.3e-6, rel=2e-3)


def test_full_scale_current_follows_the_capacitance_and_the_leakage():
    params = bench.read_parameters(NOMINAL)
    params["sn_cap0"] = 30e-15
    assert bench.full_scale_current(params) == pytest.approx(0.3 * 30e-15 / 1.3e-6, rel=2e-3)
    # a dark current that discharges sn leaves less for the light
    params["sn_leak0"] = 1e-9
    assert bench.full_scale_current(params) == pytest.approx(0.3 * 30e-15 / 1.3e-6 - 1e-9, rel=2e-3)


def test_level_table_steps_in_equal_shares(tmp_path):
    end = bench.level_table(4e-9, 5, tmp_path / "levels.txt")
    rows = np.loadtxt(tmp_path / "levels.txt")
    assert end == pytest.approx(8.7e-6 + 4 * 2.5e-6)
    assert rows[-1, 1] == pytest.approx(4e-9) and rows[2, 1] == pytest.approx(1e-9)


# COMPARISON
def test_worst_difference_known_answer_in_both_orders():
    reference = [record(0.0, 0.400), record(0.15, 0.530), record(0.30, 0.660)]
    first = [record(0.0, 0.4030), record(0.15, 0.5305), record(0.30, 0.6601)]
    last = [record(0.0, 0.4001), record(0.15, 0.5305), record(0.30, 0.6630)]
    error, line = bench.worst_difference(reference, first)
    assert error == pytest.approx(3e-3, abs=1e-9) and line == 0
    error, line = bench.worst_difference(reference, last)
    assert error == pytest.approx(3e-3, abs=1e-9) and line == 2
    # a model below the transistors counts as much as one above
    error, _ = bench.worst_difference(first, reference)
    assert error == pytest.approx(3e-3, abs=1e-9)


def test_worst_difference_reads_out_against_its_own_vref():
    reference = [record(0.1, 0.500, vref=0.400)]
    model = [record(0.1, 0.502, vref=0.401)]
    assert bench.worst_difference(reference, model)[0] == pytest.approx(1e-3, abs=1e-9)


def test_worst_difference_fails_on_unpaired_or_no_lines():
    with pytest.raises(bench.BenchError):
        bench.worst_difference([record(0, 0.4)], [record(0, 0.4), record(0.1, 0.5)])
    with pytest.raises(bench.BenchError):
        bench.worst_difference([], [])


# STIMULUS AND PARAMETERS
def test_current_table_writes_the_photocurrent(tmp_path):
    waves = {"time": np.array([0.0, 1e-6, 2e-6]), "@bph[i]": np.array([0.0, 2e-9, 4e-9])}
    bench.current_table(waves, tmp_path / "current.txt")
    rows = np.loadtxt(tmp_path / "current.txt")
    assert rows[2, 0] == pytest.approx(2e-6) and rows[2, 1] == pytest.approx(4e-9)


def test_current_table_fails_without_or_with_a_bad_current(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.current_table({"time": np.array([0.0, 1e-6])}, tmp_path / "current.txt")
    with pytest.raises(bench.BenchError):
        bench.current_table({"time": np.array([0.0, 1e-6]), "@bph[i]": np.array([0.0, math.nan])},
                            tmp_path / "current.txt")


def test_complete_parameters_adds_only_what_is_missing(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("c_f 1.5e-12\nvref 0.41\n")
    bench.complete_parameters(path, 1.08)
    lines = path.read_text().split("\n")
    assert "vdd 1.08" in lines and "vref 0.41" in lines and "vref 0.4" not in lines


def test_read_parameters_fails_on_garbled_lines(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("c_f 1.5e-12\nc_r nan\n")
    with pytest.raises(bench.BenchError):
        bench.read_parameters(path)
    path.write_text("c_f\n")
    with pytest.raises(bench.BenchError):
        bench.read_parameters(path)


# MODEL
def run_ramp(tmp_path, params_text, current=2.0e-9, gain=1):
    params = tmp_path / "params.txt"
    params.write_text(params_text)
    table = tmp_path / "current.txt"
    table.write_text(f"0 0\n8.7e-6 0\n8.701e-6 {current}\n20e-6 {current}\n")
    waves = bench.run_model(tmp_path, params, table, 16000, gain)
    return measure.read_waves(waves, measure.REQUIRED["cal"])


def with_parameter(name, value):
    lines = [line for line in NOMINAL.read_text().splitlines() if not line.startswith(name + " ")]
    return "\n".join(lines + [f"{name} {value}"]) + "\n"


def test_model_gain_and_trim_known_answer(tmp_path):
    # 10 mV at the output is 17.5 steps of 0.57 mV, so 18 steps come off mid-scale
    waves = run_ramp(tmp_path, with_parameter("offset_v", 0.010))
    figures = measure.figures_cal(waves, 1.2, 0.57e-3)
    feedback = 1.5 / (1.5 + 1.5 + 1.5 + 0.1)
    assert figures["gain"] == pytest.approx(0.87 / (1 + 1 / (5000 * feedback)), rel=2e-3)
    assert figures["code"] == 128 - 18


def test_model_offset_sign(tmp_path):
    waves = run_ramp(tmp_path, with_parameter("offset_v", -0.010))
    assert measure.figures_cal(waves, 1.2, 0.57e-3)["code"] == 128 + 18


def test_model_sense_node_falls_by_charge_over_capacitance(tmp_path):
    # 2 nA for the 1.3 us integration on 15 fF is 173 mV
    waves = run_ramp(tmp_path, NOMINAL.read_text())
    lines = measure.read_lines(waves, 1.2)
    bright = [line for line in lines if line.pixel_difference > 0.05]
    assert bright and bright[0].pixel_difference == pytest.approx(2e-9 * 1.3e-6 / 15e-15, rel=0.01)


def test_model_fails_on_a_garbled_or_short_parameter_file(tmp_path):
    with pytest.raises(bench.BenchError):
        run_ramp(tmp_path, NOMINAL.read_text().replace("c_f 1.5e-12", "c_f one"))
    with pytest.raises(bench.BenchError):
        run_ramp(tmp_path, "vdd 1.2\nc_f 1.5e-12\n")


def test_model_names_a_missing_parameter_behind_a_repeated_one(tmp_path):
    text = (CASES / "model_missing_and_repeated.params").read_text()
    assert len(text.splitlines()) == len(NOMINAL.read_text().splitlines())
    with pytest.raises(bench.BenchError) as caught:
        run_ramp(tmp_path, text)
    assert "decision_v missing" in str(caught.value) and "c_f given 2 times" in str(caught.value)


def test_model_fails_on_a_repeated_or_unknown_name(tmp_path):
    with pytest.raises(bench.BenchError, match="c_f given 2 times"):
        run_ramp(tmp_path, NOMINAL.read_text() + "c_f 1.6e-12\n")
    with pytest.raises(bench.BenchError, match="unknown parameter c_q"):
        run_ramp(tmp_path, NOMINAL.read_text() + "c_q 1e-12\n")


def test_model_calibration_known_code_and_offset(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text(with_parameter("offset_v", 0.010))
    result = bench.model_calibration(tmp_path, params, 1.2)
    # 18 steps off mid-scale leave -0.26 mV at the output, over a gain of about 0.87
    assert result["code"] == 110
    assert result["offset_mv"] == pytest.approx(0.26 / 0.8695, rel=0.02)
    assert result["cal_cycles"] <= 64


def test_model_calibration_fails_on_a_sense_node_that_never_reaches_full_scale(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text(with_parameter("sn_cap0", 1.0))
    with pytest.raises(bench.BenchError):
        bench.model_calibration(tmp_path, params, 1.2)


# GAIN
def loss(units):
    feedback = 1.5 * units / 4 / (1.5 + 1.5 + 1.5 + 0.1)
    return 1 / (1 + 1 / (5000 * feedback))


@pytest.mark.parametrize("gain, units", [(2, 2), (4, 1)])
def test_model_gain_known_answer_and_same_code(tmp_path, gain, units):
    waves = run_ramp(tmp_path, with_parameter("offset_v", 0.010), current=0.5e-9, gain=gain)
    figures = measure.figures_cal(waves, 1.2, 0.57e-3 * gain)
    assert figures["gain"] == pytest.approx(0.87 * 4 / units * loss(units), rel=2e-3)
    # the search acts in charge on x, so it keeps the code of gain 1
    assert figures["code"] == 128 - 18


def test_model_gain_4_leaves_the_offset_at_the_pixel_node_of_gain_1(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text(with_parameter("offset_v", 0.010))
    first = bench.model_calibration(tmp_path, params, 1.2)
    fourth = bench.model_calibration(tmp_path, params, 1.2, gain=4)
    assert fourth["code"] == first["code"] == 110
    assert fourth["gain"] == pytest.approx(4 * first["gain"] * loss(1) / loss(4), rel=2e-3)
    assert fourth["offset_mv"] == pytest.approx(first["offset_mv"], rel=0.02)


def test_model_rejects_a_gain_that_is_not_a_mode(tmp_path):
    with pytest.raises(bench.BenchError, match="gain 3"):
        run_ramp(tmp_path, NOMINAL.read_text(), gain=3)
    with pytest.raises(SystemExit):
        bench.main(["--gain", "3"])
    with pytest.raises(SystemExit):
        bench.main(["--gain", "four"])


# RAMPS AT SEVERAL GAINS
def test_further_gains_get_the_suffix_before_the_unit():
    assert bench.suffixed("err_mv", 4) == "err_gain4_mv"
    assert bench.suffixed("inl_pct", 2) == "inl_gain2_pct"
    assert bench.suffixed("gain_transistor", 4) == "gain_transistor_gain4"


def stub_ramp(gains_read):
    """A ramp runner that returns a transistor gain per column gain, and logs where it ran."""
    def run(folder, params, vdd, gain):
        gains_read.append((gain, Path(folder)))
        return {"err_mv": 0.1 * gain, "gain_transistor": gains_read_value[gain]}
    gains_read_value = {1: 0.870, 2: 1.700, 4: 3.519}
    return run


@pytest.mark.parametrize("order", [(1, 4), (4, 1)])
def test_ramps_keep_the_first_gain_and_scale_the_ratio(tmp_path, order):
    seen = []
    result = bench.ramps(tmp_path, "params", 1.2, list(order), run=stub_ramp(seen))
    first, second = order
    assert [gain for gain, _ in seen] == list(order)
    assert seen[0][1] == tmp_path and seen[1][1] == tmp_path / f"gain{second}"
    assert result["err_mv"] == pytest.approx(0.1 * first)
    assert result[f"err_gain{second}_mv"] == pytest.approx(0.1 * second)
    # 3.519 against 4 x 0.870 is +1.121 %; read the other way round, -1.109 %
    expected = 3.519 / (4 * 0.870) - 1 if first == 1 else (0.870 * 4) / 3.519 - 1
    assert result[f"gain_error_gain{second}_pct"] == pytest.approx(expected * 100, rel=1e-6)


def test_ramps_at_gain_2_scale_by_two(tmp_path):
    result = bench.ramps(tmp_path, "params", 1.2, [1, 2], run=stub_ramp([]))
    assert result["gain_error_gain2_pct"] == pytest.approx((1.700 / 1.740 - 1) * 100, rel=1e-6)


def test_ramps_refuse_a_repeated_or_missing_gain(tmp_path):
    with pytest.raises(bench.BenchError, match="not distinct"):
        bench.ramps(tmp_path, "params", 1.2, [4, 4], run=stub_ramp([]))
    with pytest.raises(bench.BenchError, match="not distinct"):
        bench.ramps(tmp_path, "params", 1.2, [], run=stub_ramp([]))


def test_the_model_calibration_takes_one_gain(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert bench.main(["--calibration", "--gain", "1", "--gain", "4"]) == 1
    assert "one gain" in capsys.readouterr().err


@pytest.fixture
def corner(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.sp"))


def controller(tmp_path, gain4="4'd9"):
    path = tmp_path / "controller.sv"
    path.write_text("  localparam logic [3:0] SettleLastGain1 = 4'd2;  // 3 cycles\n"
                    "  localparam logic [3:0] SettleLastGain2 = 4'd4;\n"
                    f"  localparam logic [3:0] SettleLastGain4 = {gain4};\n")
    return path


def test_settle_cycles_and_line_period_of_each_gain(tmp_path):
    rtl = controller(tmp_path)
    assert [bench.settle_cycles(gain, rtl) for gain in (1, 2, 4)] == [3, 5, 10]
    timing, first_change = bench.line_timing(4, rtl)
    # seven more cycles of 100 ns in every line, and in the first line before the first level change
    assert timing["tline_ns"] == 3200 and first_change == 9400
    assert bench.line_timing(1, rtl) == (bench.TIMING_NS, 8700)


def test_settle_cycles_fail_on_a_missing_or_garbled_parameter(tmp_path):
    with pytest.raises(bench.BenchError, match="SettleLastGain4"):
        bench.settle_cycles(4, controller(tmp_path, gain4="nine"))
    with pytest.raises(bench.BenchError, match="gain 3"):
        bench.settle_cycles(3, controller(tmp_path))


def test_level_source_of_gain_1_is_the_ramp_of_the_decks():
    assert bench.level_source(8700, 2500) == ("0 0 8700n 0 8701n 0.25 11200n 0.25 11201n 0.5 13700n 0.5 "
                                              "13701n 0.75 16200n 0.75 16201n 1")


def test_ramp_deck_at_gain_4_sets_the_gain_after_the_bench_defaults(tmp_path, corner):
    deck = bench.ramp_deck(tmp_path, 4)
    tline = bench.line_timing(4)[0]["tline_ns"]
    # ngspice keeps the last .param, and the bench's own default of gain and tintegrate come first
    assert ".param gain=4 tintegrate=1300n" in deck
    assert deck.index(".param gain=4 ") > deck.index(".param gain=1 ")
    assert deck.index(".param gain=4 ") > deck.index("tintegrate={tline-1.2u")
    assert f"tline={tline}n" in deck and f"tran 1n {7550 + 4 * tline + 1850 + tline - 2500}n" in deck


def test_ramp_deck_at_gain_1_keeps_the_timing_of_the_decks(tmp_path, corner):
    deck = bench.ramp_deck(tmp_path)
    assert ".param gain=1 tintegrate=1300n" in deck
    assert "tline=2500n" in deck and "tran 1n 19400n" in deck
