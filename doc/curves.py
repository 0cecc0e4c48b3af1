#!/usr/bin/env python3
"""Datasheet curves from the runs that signoff leaves in its output folder."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
NOISE_TERMS = {
    "hold_ktc_uv": "hold kT/C",
    "follower_uv": "follower",
    "readout_uv": "readout",
    "reset_uv": "az reset",
}
NOISE_TOTAL = "vn_pix_uv"
NOISE_MODES = {2: ("readout_g2_uv", "vn_pix_g2_uv"), 4: ("readout_g4_uv", "vn_pix_g4_uv")}
NOISE_LIMIT_UV = 450
NOISE_MODE_LIMIT_UV = 300
NOISE_SUM_TOLERANCE = 0.01
INL_LIMIT_PCT = 0.5
GAINS = (1, 2, 4)
MODE_CORNER = "fast_hot"
SETTLE_LIMIT_NS = 250
FULL_STEP_SHARE = 0.5
TRIM_STEP_MV = 0.57
SIZE_INCHES = (8, 5)
DPI = 100


# RUN FOLDERS
def run_folder(root, bench, corner, conditions=""):
    folder = Path(root) / "spec" / bench / (corner + conditions)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no run of {bench} at {folder.name}")
    return folder


def gain_conditions(gain):
    """Folder suffix that signoff gives a run at a gain mode, empty at gain 1."""
    return "" if gain == 1 else f"_gain_{gain}"


def extracted_cells(folder):
    """Cells that signoff put into the run as extractions, from the header of its cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise MeasureError(f"{path}: no netlist")
    return sorted(re.findall(r"(?m)^\* (\w+), extracted by ", path.read_text()))


def netlist_words(cells):
    if not cells:
        return "schematic"
    return f"{', '.join(cells)} extracted, other blocks schematic"


def run_words(root):
    """Names the run behind a folder: a sign-off run writes report.json, a signoff sim does not."""
    report = Path(root) / "report.json"
    if not report.is_file():
        return "signoff sim"
    try:
        header = json.loads(report.read_text())
        return f"signoff run of {header['name']} (signoff {header['version']})"
    except (ValueError, KeyError):
        raise MeasureError(f"{report}: unreadable report") from None


def read_printed(log, names):
    """Values that a deck printed as 'name = number'."""
    path = Path(log)
    if not path.is_file():
        raise MeasureError(f"{path}: no log")
    printed = dict(re.findall(r"(?m)^(\w+) = (\S*)\s*$", path.read_text()))
    values = {}
    for name in names:
        if name not in printed:
            raise MeasureError(f"{path}: {name} was not printed")
        try:
            values[name] = float(printed[name])
        except ValueError:
            raise MeasureError(f"{path}: {name} = {printed[name]!r} is no number") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"{path}: {name} is {printed[name]}")
    return values


# FIGURES
def noise_terms(log):
    """Noise terms and total at the pixel node, uV rms, checked to add in quadrature."""
    values = read_printed(log, [*NOISE_TERMS, NOISE_TOTAL])
    total = math.sqrt(sum(values[name] ** 2 for name in NOISE_TERMS))
    if abs(total - values[NOISE_TOTAL]) > NOISE_SUM_TOLERANCE * values[NOISE_TOTAL]:
        raise MeasureError(f"{log}: the terms add to {total:.4g} uV, the total is {values[NOISE_TOTAL]:.4g} uV")
    return values


def mode_totals(log):
    """Noise totals at gains 2 and 4, uV rms, each checked against its own readout term."""
    shared = [name for name in NOISE_TERMS if name != "readout_uv"]
    names = [*shared, *(name for pair in NOISE_MODES.values() for name in pair)]
    values = read_printed(log, names)
    totals = {}
    for gain, (readout, total) in NOISE_MODES.items():
        added = math.sqrt(sum(values[name] ** 2 for name in [*shared, readout]))
        if abs(added - values[total]) > NOISE_SUM_TOLERANCE * values[total]:
            raise MeasureError(f"{log}: the terms at gain {gain} add to {added:.4g} uV, "
                               f"the total is {values[total]:.4g} uV")
        totals[gain] = values[total]
    return totals


def linearity_residual(pixel, output):
    """Distance of each level from the least-squares line, in % of the fitted full scale."""
    pixel = np.asarray(pixel, dtype=float)
    output = np.asarray(output, dtype=float)
    if pixel.size < 3 or pixel.shape != output.shape:
        raise MeasureError("the residual needs at least three levels, each with an output")
    if not (np.all(np.isfinite(pixel)) and np.all(np.isfinite(output))):
        raise MeasureError("a level or an output is not a number")
    if np.ptp(pixel) <= 0:
        raise MeasureError("every level has the same pixel difference")
    slope, intercept = np.polyfit(pixel, output, 1)
    full_scale = abs(slope) * (pixel.max() - pixel.min())
    if full_scale <= 0:
        raise MeasureError("no output span")
    return (output - (slope * pixel + intercept)) / full_scale * 100


def transfer(waves, vdd, levels=measure.INL_LEVELS):
    """Pixel and output differences of every level, in mV, in order of the pixel difference."""
    records = measure.read_lines(waves, vdd)
    if len(records) != levels:
        raise MeasureError(f"the transfer curve needs {levels} levels, {len(records)} read")
    pixel = np.array([record.pixel_difference for record in records]) * 1e3
    output = np.array([record.output_difference for record in records]) * 1e3
    order = np.argsort(pixel)
    return pixel[order], output[order]


def mode_transfers(root):
    """Transfer curve and residual of every gain mode at the mode corner, by gain."""
    modes = {}
    for gain in GAINS:
        bench, levels = ("inl", measure.INL_LEVELS) if gain == 1 else ("inl_modes", measure.INL_MODE_LEVELS)
        folder = run_folder(root, bench, MODE_CORNER, gain_conditions(gain))
        vdd = measure.read_supply(folder / "run.sp")
        pixel, output = transfer(measure.read_waves(folder / "waves.txt", measure.REQUIRED["inl"]), vdd, levels)
        modes[gain] = {"folder": folder, "pixel_mv": pixel, "output_mv": output,
                       "residual_pct": linearity_residual(pixel, output)}
    return modes


def settling_traces(waves, vdd):
    """Each line's output from its signal sample edge to the end of valid, against its final value.

    Returns the step at the edge, the time since the edge and the error, both in ns and mV, and
    the settling time to the bench's tolerance.
    """
    time, out = waves["time"], waves["out"]
    traces = []
    for record in measure.read_lines(waves, vdd):
        end = record.valid_fall - 5e-9
        final = measure.value_at(time, out, end)
        inside = (time >= record.shs_fall) & (time <= end)
        traces.append({
            "step_mv": (final - measure.value_at(time, out, record.shs_fall)) * 1e3,
            "time_ns": (time[inside] - record.shs_fall) * 1e9,
            "error_mv": (out[inside] - final) * 1e3,
            "settle_ns": measure.settle_time(time, out, record.shs_fall, end, measure.SETTLE_TOLERANCE) * 1e9,
        })
    return traces


def full_scale_steps(traces):
    """Lines whose step is at least half the largest, with the slowest of them."""
    largest = max(abs(trace["step_mv"]) for trace in traces)
    if largest <= 0:
        raise MeasureError("no line steps")
    chosen = [trace for trace in traces if abs(trace["step_mv"]) >= FULL_STEP_SHARE * largest]
    return chosen, max(chosen, key=lambda trace: trace["settle_ns"])


def code_trace(waves, vdd):
    """Trim code on the plates p7 to p0 at every sample."""
    missing = [f"p{bit}" for bit in range(8) if f"p{bit}" not in waves]
    if missing:
        raise MeasureError(f"no plate waveform for {', '.join(missing)}")
    return sum((waves[f"p{bit}"] > vdd / 2).astype(int) << bit for bit in range(8))


def search_window(waves, vdd):
    """Times at which rst_n rises and, after it, ready."""
    time = waves["time"]
    start = measure.crossings(time, waves["rst_n"], vdd / 2, True)
    if start.size == 0:
        raise MeasureError("rst_n never rose")
    ready = measure.crossings(time, waves["ready"], vdd / 2, True)
    ready = ready[ready > start[0]]
    if ready.size == 0:
        raise MeasureError("ready never rose after rst_n")
    return float(start[0]), float(ready[0])


# PLOTS
def figure(rows=1, heights=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    fig, axes = plt.subplots(rows, 1, figsize=SIZE_INCHES, dpi=DPI, sharex=rows > 1,
                             gridspec_kw=None if heights is None else {"height_ratios": heights})
    return fig, axes


def finish(fig, title, source, path):
    fig.suptitle(title, fontsize=10)
    fig.text(0.01, 0.01, source, fontsize=7.5, color="0.3")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    import matplotlib.pyplot as plt
    plt.close(fig)


def plot_transfer(root, run, out):
    fig, (curve, residual) = figure(2, [3, 2])
    netlists, worst = set(), []
    for corner in CORNERS:
        folder = run_folder(root, "inl", corner)
        netlists.add(netlist_words(extracted_cells(folder)))
        vdd = measure.read_supply(folder / "run.sp")
        pixel, output = transfer(measure.read_waves(folder / "waves.txt", measure.REQUIRED["inl"]), vdd)
        error = linearity_residual(pixel, output)
        worst.append(np.max(np.abs(error)))
        curve.plot(pixel, output, "o-", markersize=3, label=f"{corner}, INL {worst[-1]:.3f}%")
        residual.plot(pixel, error, "o-", markersize=3, label=corner)
    curve.set_ylabel("out - vref (mV)")
    curve.legend(loc="upper left")
    residual.set_ylabel("residual (% of full scale)")
    residual.set_xlabel("sense-node difference, reset minus signal sample (mV)")
    finish(fig, f"Transfer curve and INL residual from a least-squares line, worst {max(worst):.3f}% "
           f"(limit {INL_LIMIT_PCT}%)", f"inl at {', '.join(CORNERS)}, {run}; {' / '.join(sorted(netlists))}", out)


def plot_modes(root, run, out):
    fig, (curve, residual) = figure(2, [3, 2])
    modes = mode_transfers(root)
    inl = {gain: np.max(np.abs(mode["residual_pct"])) for gain, mode in modes.items()}
    for gain, mode in modes.items():
        pixel = mode["pixel_mv"]
        line, = curve.plot(pixel, mode["output_mv"], "o-", markersize=3,
                           label=f"gain {gain}, full scale {np.ptp(pixel):.0f} mV, INL {inl[gain]:.3f}%")
        curve.axvline(pixel.max(), color=line.get_color(), linestyle=":", linewidth=1)
        residual.plot(pixel, mode["residual_pct"], "o-", markersize=3, color=line.get_color(), label=f"gain {gain}")
    curve.set_ylabel("out - vref (mV)")
    curve.legend(loc="lower right")
    residual.set_ylabel("residual (% of the mode's full scale)")
    residual.set_xlabel("sense-node difference, reset minus signal sample (mV)")
    worst = ", ".join(f"{value:.3f}% at gain {gain}" for gain, value in inl.items())
    netlists = {netlist_words(extracted_cells(mode["folder"])) for mode in modes.values()}
    finish(fig, f"Gain modes at {MODE_CORNER}, INL {worst} (limit {INL_LIMIT_PCT}%)",
           f"inl at {MODE_CORNER} (gain 1), inl_modes at gains 2 and 4, {run}; {' / '.join(sorted(netlists))}", out)


def plot_noise(root, run, out):
    fig, axes = figure()
    terms = [*NOISE_TERMS, NOISE_TOTAL]
    groups = len(terms) + len(NOISE_MODES)
    width = 0.8 / len(CORNERS)
    netlists = set()
    for index, corner in enumerate(CORNERS):
        folder = run_folder(root, "noise", corner, "_temp_85")
        netlists.add(netlist_words(extracted_cells(folder)))
        values = noise_terms(folder / "run.log")
        heights = [*(values[name] for name in terms), *mode_totals(folder / "run.log").values()]
        places = np.arange(groups) + (index - (len(CORNERS) - 1) / 2) * width
        bars = axes.bar(places, heights, width, label=corner)
        axes.bar_label(bars, fmt="%.0f", fontsize=7, padding=1)

    # limits over the totals
    first = len(NOISE_TERMS)
    axes.hlines(NOISE_LIMIT_UV, first - 0.45, first + 0.45, color="red", linestyle="--", linewidth=1,
                label=f"limit {NOISE_LIMIT_UV} uV at gain 1")
    axes.hlines(NOISE_MODE_LIMIT_UV, first + 0.55, groups - 0.45, color="red", linestyle=":", linewidth=1.2,
                label=f"limit {NOISE_MODE_LIMIT_UV} uV at gains 2 and 4")

    axes.set_xticks(np.arange(groups), [*NOISE_TERMS.values(), "total, gain 1",
                                        *(f"total, gain {gain}" for gain in NOISE_MODES)])
    axes.set_ylabel("noise at the pixel node (uV rms)")
    axes.set_ylim(0, NOISE_LIMIT_UV * 1.15)
    axes.legend(loc="upper left")
    finish(fig, "Readout noise terms at gain 1 and totals at every gain, 85 C, estimated from .noise",
           f"noise at {', '.join(CORNERS)} and 85 C, {run}; {' / '.join(sorted(netlists))}", out)


def plot_settling(root, run, out, corner="slow_cold"):
    folder = run_folder(root, "settle", corner)
    vdd = measure.read_supply(folder / "run.sp")
    traces, slowest = full_scale_steps(settling_traces(
        measure.read_waves(folder / "waves.txt", measure.REQUIRED["settle"]), vdd))
    fig, (whole, close) = figure(2, [2, 3])
    band = measure.SETTLE_TOLERANCE * 1e3
    for trace in traces:
        whole.plot(trace["time_ns"], trace["error_mv"])
        close.plot(trace["time_ns"], trace["error_mv"],
                   label=f"step {trace['step_mv']:+.0f} mV, settled in {trace['settle_ns']:.0f} ns")
    close.axhspan(-band, band, color="green", alpha=0.15, label=f"within {band} mV")
    for axes in (whole, close):
        axes.axvline(SETTLE_LIMIT_NS, color="red", linestyle="--", linewidth=1)
    close.axvline(SETTLE_LIMIT_NS, color="red", linestyle="--", linewidth=1, label=f"limit {SETTLE_LIMIT_NS} ns")
    close.set_ylim(-8 * band, 8 * band)
    whole.set_ylabel("out - final (mV)")
    close.set_ylabel("out - final (mV)")
    close.set_xlabel("time after the signal sample edge (ns)")
    close.legend(loc="upper right")
    finish(fig, f"Settling after a full-scale step at {corner}, {slowest['settle_ns']:.0f} ns to {band} mV",
           f"settle at {corner}, {run}; {netlist_words(extracted_cells(folder))}", out)


def plot_trim_search(root, run, out, corner="tt"):
    folder = run_folder(root, "cal", corner)
    vdd = measure.read_supply(folder / "run.sp")
    waves = measure.read_waves(folder / "waves.txt", measure.REQUIRED["cal"])
    start, ready = search_window(waves, vdd)
    result = measure.figures_cal(waves, vdd, step_out=TRIM_STEP_MV * 1e-3)
    inside = (waves["time"] >= start - 0.3e-6) & (waves["time"] <= ready + 0.8e-6)
    time = (waves["time"][inside] - start) * 1e6
    fig, (code, output) = figure(2, [2, 3])
    code.step(time, code_trace(waves, vdd)[inside], where="post")
    code.set_ylabel("plate code")
    code.set_ylim(0, 255)
    # the plates carry the trial code in compare mode, then mid-scale except during each transfer
    code.text(0.01, 0.08, "trial codes, then mid-scale outside transfer", transform=code.transAxes,
              ha="left", fontsize=7.5, color="0.3")
    output.plot(time, waves["out"][inside], label="out")
    output.plot(time, waves["ready"][inside], label="ready", linewidth=0.8)
    for axes in (code, output):
        axes.axvline((ready - start) * 1e6, color="0.4", linestyle=":", linewidth=1)
    output.set_ylabel("voltage (V)")
    output.set_xlabel("time after rst_n rises (us)")
    output.legend(loc="upper right")
    finish(fig, f"Trim search at {corner}: code {result['code']}, ready after {result['cal_cycles']} cycles, "
           f"{result['offset_mv']:.2f} mV left at the pixel node",
           f"cal at {corner}, nominal sample, {run}; {netlist_words(extracted_cells(folder))}", out)


PLOTS = {
    "curve_transfer.png": plot_transfer,
    "curve_modes.png": plot_modes,
    "curve_noise.png": plot_noise,
    "curve_settling.png": plot_settling,
    "curve_trim_search.png": plot_trim_search,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="?", default="build/signoff/column", help="signoff output folder")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        run = run_words(args.runs)
        for name, plot in PLOTS.items():
            plot(args.runs, run, out / name)
            print(f"curves: wrote {out / name}")
    except MeasureError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
