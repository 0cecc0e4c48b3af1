#!/usr/bin/env python3
"""Records on the column model: linearity over many levels, and the offset after trim over many draws."""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import measure  # noqa: E402

TRIM_BITS = 8
DRAW_NAMES = ("offset_v", *(f"trim_step{k}" for k in range(TRIM_BITS)))
OFFSET_LIMIT = 2e-3
HISTOGRAM_EDGES_MV = (0.0, 0.25, 0.5, 0.75, 1.0, 1.5, 2.0, math.inf)


class RecordError(Exception):
    pass


# LINEARITY
def linearity(folder, levels):
    params = bench.extract_parameters(folder, float(os.environ["SIGNOFF_VDD"]))
    values = bench.read_parameters(params)
    full_scale = bench.full_scale_current(values)
    end = bench.level_table(full_scale, levels, folder / "current.txt")
    stop_ns = (end + 1.2e-6) * 1e9
    waves = measure.read_waves(bench.run_model(folder, params, folder / "current.txt", stop_ns),
                               measure.REQUIRED["cal"])
    lines = bench.ramp_lines(waves, values["vdd"], levels)
    pixel = [line.pixel_difference for line in lines]
    output = [line.output_difference for line in lines]
    return {
        "inl_pct": measure.integral_nonlinearity(pixel, output),
        "levels": len(lines),
        "pixel_swing_mv": (max(pixel) - min(pixel)) * 1e3,
        "gain": float(np.polyfit(pixel, output, 1)[0]),
        "full_scale_na": full_scale * 1e9,
    }


# OFFSET DRAWS
def draw_distribution(samples):
    """Mean and sigma of every drawn term over the mismatch samples."""
    if len(samples) < 2:
        raise RecordError(f"{len(samples)} mismatch samples, at least 2 needed")
    table = {}
    for name in DRAW_NAMES:
        missing = [index for index, sample in enumerate(samples) if name not in sample]
        if missing:
            raise RecordError(f"{name} is missing from sample {missing[0] + 1}")
        values = np.array([sample[name] for sample in samples])
        table[name] = (float(values.mean()), float(values.std(ddof=1)))
    return table


def draw_terms(distribution, count, seed, decision):
    """Rows of offset_v, decision_v and the trim steps; decision_v is the nominal one in every row."""
    generator = np.random.default_rng(seed)
    columns = {name: generator.normal(*distribution[name], size=count) for name in DRAW_NAMES}
    columns["decision_v"] = np.full(count, decision)
    return np.column_stack([columns[name] for name in ("offset_v", "decision_v", *DRAW_NAMES[1:])])


def pixel_gain(params):
    """Pixel-to-output gain of the model's equations, at the top of the follower's range."""
    feedback = params["c_f"] / (params["c_f"] + params["c_r"] + params["c_s"] + params["c_x"])
    loss = 1 / (1 + 1 / (params["ota_gain"] * feedback))
    return params["fol1"] * params["hold_gain_s"] * params["c_s"] / params["c_f"] * loss


def offset_statistics(residuals_v, gain):
    offsets = np.abs(np.asarray(residuals_v, dtype=float)) / gain
    if offsets.size == 0:
        raise RecordError("no draw was calibrated")
    counts, _ = np.histogram(offsets * 1e3, bins=HISTOGRAM_EDGES_MV)
    result = {
        "draws": int(offsets.size),
        "offset_max_mv": float(offsets.max() * 1e3),
        "offset_mean_mv": float(offsets.mean() * 1e3),
        "over_limit": int(np.count_nonzero(offsets > OFFSET_LIMIT)),
    }
    for low, high, count in zip(HISTOGRAM_EDGES_MV, HISTOGRAM_EDGES_MV[1:], counts):
        label = f"{low:g}_to_{high:g}" if math.isfinite(high) else f"over_{low:g}"
        result[f"bin_{label}_mv"] = int(count)
    return result


def parse_residuals(text, expected):
    residuals = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["draw"]:
            if len(fields) != 8 or fields[4] != "residual_v":
                raise RecordError(f"unparsed model line: {line}")
            residuals.append(float(fields[5]))
    if len(residuals) != expected:
        raise RecordError(f"{len(residuals)} of {expected} draws were calibrated")
    return residuals


def offset(runs, nominal_path, count, seed, folder, vdd):
    paths = sorted(Path(runs).rglob("params.txt"))
    if not paths:
        raise RecordError(f"{runs}: no params.txt of a mismatch run")
    samples = [bench.read_parameters(path) for path in paths]
    distribution = draw_distribution(samples)
    nominal = bench.read_parameters(nominal_path)
    if "decision_v" not in nominal:
        raise RecordError(f"{nominal_path}: no decision_v")
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "draws.txt", draw_terms(distribution, count, seed, nominal["decision_v"]), fmt="%.9e")
    params = folder / "params.txt"
    params.write_text("".join(f"{name} {value!r}\n" for name, value in nominal.items()))
    bench.complete_parameters(params, vdd)
    vvp = folder / "offset.vvp"
    bench.compile_model(vvp, "model/offset_tb.sv")
    run = subprocess.run(["vvp", "-n", str(vvp), f"+params={params}", f"+draws={folder / 'draws.txt'}"],
                         capture_output=True, text=True)
    (folder / "offset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise RecordError("the offset run failed (see offset.log)")
    result = offset_statistics(parse_residuals(run.stdout, count), pixel_gain(nominal))
    result["samples"] = len(samples)
    result["decision_v_mv"] = nominal["decision_v"] * 1e3
    for name in ("offset_v", "trim_step0", "trim_step7"):
        mean, sigma = distribution[name]
        result[f"{name}_mean_mv"] = mean * 1e3
        result[f"{name}_sigma_mv"] = sigma * 1e3
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="record", required=True)
    levels = commands.add_parser("linearity", help="a ramp of many levels on the model (a command bench)")
    levels.add_argument("--levels", type=int, default=257)
    draws = commands.add_parser("offset", help="offset after trim over draws fitted to mismatch runs")
    draws.add_argument("runs", help="folder of a mismatch run of the params bench")
    draws.add_argument("nominal", help="parameter file of the nominal run, for decision_v and the rest")
    draws.add_argument("--draws", type=int, default=1000)
    draws.add_argument("--seed", type=int, default=1)
    draws.add_argument("--out", default="build/records/model_offset")
    draws.add_argument("--vdd", type=float, default=1.2, help="supply of the runs' corner (tt: 1.2)")
    args = parser.parse_args(argv)
    try:
        if args.record == "linearity":
            result = linearity(Path(os.environ["SIGNOFF_DIR"]), args.levels)
        else:
            result = offset(args.runs, args.nominal, args.draws, args.seed, Path(args.out), args.vdd)
    except KeyError as error:
        print(f"records: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except (RecordError, bench.BenchError, measure.MeasureError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    measure.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
