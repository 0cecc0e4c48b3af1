#!/usr/bin/env python3
"""Datasheet curves from the runs that signoff leaves in its output folder."""

import argparse
import json
import math
import re
import statistics
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
CORE = ("cds_amp", "trim_array")
EXTRACTED_HEADER = r"(?m)^\* (\w+), extracted by "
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
OFFSET_LIMIT_MV = 2
CAL_FIGURES = ("offset_signed_mv", "offset_untrimmed_mv", "code")
STEP_OPTION = r"--step-mv(?:=|\s+)([^\s'\"]*)"
PRINTED_TOLERANCE = 1e-5    # post.log prints six figures
HISTOGRAM_BINS = 20
TITLE_CHARACTERS = 110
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


def cells_netlist(folder):
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise MeasureError(f"{path}: no netlist")
    return path.read_text()


def extracted_cells(folder):
    """Cells that signoff put into the run as extractions, from the header of its cells.spice."""
    return sorted(re.findall(EXTRACTED_HEADER, cells_netlist(folder)))


def core_netlists(folder):
    """How a run holds each core cell that its cells.spice defines, "extracted" or "schematic".

    signoff heads a schematic cell with its bare name, so a defined core cell without an
    "extracted by" header is schematic.
    """
    text = cells_netlist(folder)
    extracted = set(re.findall(EXTRACTED_HEADER, text))
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\w+)", text)} | extracted
    return {cell: "extracted" if cell in extracted else "schematic" for cell in CORE if cell in defined}


def mismatch_samples(root, bench, corner):
    """Run folders of a bench's mismatch samples at a corner, by sample number."""
    parent = Path(root) / "spec" / bench
    samples = {}
    for folder in parent.glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{corner}_sample_(\d+)", folder.name)
        if match and folder.is_dir():
            samples[int(match[1])] = folder
    if not samples:
        raise MeasureError(f"{parent}: no mismatch sample of {bench} at {corner}")
    return dict(sorted(samples.items()))


def netlist_words(cells):
    if not cells:
        return "schematic"
    return f"{', '.join(cells)} extracted, other blocks schematic"


def core_runs(root, netlist):
    """Runs of a signoff output folder that hold a core cell as netlist, with those cells."""
    paths = sorted(Path(root).glob("spec/*/*/cells.spice"))
    if not paths:
        raise MeasureError(f"{root}: no runs")
    runs = {}
    for path in paths:
        cells = [cell for cell, held in core_netlists(path.parent).items() if held == netlist]
        if cells:
            runs[path.parent] = cells
    return runs


def first_run(root, runs):
    folder, cells = next(iter(runs.items()))
    return f"{len(runs)} of its runs, first {folder.relative_to(root)}: {', '.join(cells)}"


def require_core_extracted(root):
    if not core_runs(root, "extracted"):
        raise MeasureError(f"{root}: no run holds {' or '.join(CORE)} extracted, "
                           "so it can't stand for the drawn core")
    schematic = core_runs(root, "schematic")
    if schematic:
        raise MeasureError(f"{root}: the core must be extracted in every run that holds it, "
                           f"but is schematic in {first_run(root, schematic)}")


def require_core_schematic(root):
    extracted = core_runs(root, "extracted")
    if extracted:
        raise MeasureError(f"{root}: given as --schematic, but the core is extracted in {first_run(root, extracted)}")


def core_words(folders):
    """Legend words of how a curve's runs hold the core, empty where none holds it."""
    held = {netlist for folder in folders for netlist in core_netlists(folder).values()}
    if "extracted" in held:
        return "core extracted"
    return "core schematic" if held else ""


@dataclass
class Runs:
    root: Path
    words: str
    folder: str     # the argument that named it, for the legend when both netlists read alike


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


def trim_step(folder):
    """Trim step at the output in mV that the run's post command gave measure.py."""
    path = Path(folder) / "post.log.cmd"
    if not path.is_file():
        raise MeasureError(f"{path}: no post command, so no trim step")
    given = re.findall(STEP_OPTION, path.read_text())
    if not given:
        raise MeasureError(f"{path}: the post command gives no --step-mv")
    if len(given) > 1:
        raise MeasureError(f"{path}: the post command gives --step-mv {len(given)} times")
    try:
        step = float(given[0])
    except ValueError:
        raise MeasureError(f"{path}: --step-mv {given[0]!r} is no number") from None
    if not (math.isfinite(step) and step > 0):
        raise MeasureError(f"{path}: --step-mv {given[0]} is no trim step")
    return step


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


def sample_offsets(folder):
    """Offset after trim and before it at the pixel node in mV, with the code and step, of one cal run.

    The figures are taken again from waves.txt with the step of the run's own post command, and
    must match what the run's post.log printed, so that the curve shows the figures signoff judged.
    """
    folder = Path(folder)
    step_out = trim_step(folder) * 1e-3
    waves = measure.read_waves(folder / "waves.txt", measure.REQUIRED["cal"])
    figures = measure.figures_cal(waves, measure.read_supply(folder / "run.sp"), step_out)
    printed = read_printed(folder / "post.log", CAL_FIGURES)
    for name in CAL_FIGURES:
        if not math.isclose(figures[name], printed[name], rel_tol=PRINTED_TOLERANCE, abs_tol=1e-6):
            raise MeasureError(f"{folder}: post.log printed {name} = {printed[name]:.6g}, "
                               f"waves.txt gives {figures[name]:.6g} at {step_out * 1e3:g} mV a step")
    return {"after_mv": figures["offset_signed_mv"], "before_mv": figures["offset_untrimmed_mv"],
            "code": figures["code"], "step_mv": step_out * 1e3}


def offset_spread(root, corners=CORNERS):
    """Offsets before and after trim of every mismatch sample of cal, by corner."""
    spread = {}
    for corner in corners:
        samples = mismatch_samples(root, "cal", corner)
        if len(samples) < 2:
            raise MeasureError(f"{Path(root) / 'spec' / 'cal'}: one mismatch sample at {corner} gives no sigma")
        offsets = [sample_offsets(folder) for folder in samples.values()]
        spread[corner] = {
            "samples": list(samples),
            "folders": list(samples.values()),
            "code": [offset["code"] for offset in offsets],
            "step_mv": [offset["step_mv"] for offset in offsets],
            "after_mv": np.array([offset["after_mv"] for offset in offsets]),
            "before_mv": np.array([offset["before_mv"] for offset in offsets]),
        }
        spread[corner]["sigma_before_mv"] = statistics.stdev(spread[corner]["before_mv"])
        spread[corner]["worst_after_mv"] = float(np.max(np.abs(spread[corner]["after_mv"])))
    return spread


def step_words(steps, names):
    """The trim steps of each source's runs, once where every source used the same."""
    words = [" and ".join(f"{step:g}" for step in sorted(set(group))) + " mV" for group in steps]
    if len(set(words)) == 1:
        return words[0]
    return " / ".join(f"{text} ({name})" if name else text for text, name in zip(words, names))


def symmetric_edges(values, bins=HISTOGRAM_BINS):
    """Bin edges symmetric about zero that hold every value."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no offsets to bin")
    limit = 1.05 * np.max(np.abs(values))
    return np.linspace(-limit, limit, bins + 1) if limit > 0 else np.linspace(-1, 1, bins + 1)


# PLOTS
# the core extracted first, then the core schematic
LINE_STYLES = ("-", "--")
MARKER_FACES = (None, "none")


def figure(rows=1, heights=None, columns=1, sharex=None, sharey=False):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    fig, axes = plt.subplots(rows, columns, figsize=SIZE_INCHES, dpi=DPI, sharey=sharey,
                             sharex=rows > 1 if sharex is None else sharex,
                             gridspec_kw=None if heights is None else {"height_ratios": heights})
    return fig, axes


def finish(fig, title, source, path):
    lines = source.count("\n") + 1
    fig.suptitle(textwrap.fill(title, TITLE_CHARACTERS), fontsize=10)
    fig.text(0.01, 0.01, source, fontsize=7.5, color="0.3", va="baseline" if lines == 1 else "bottom")
    fig.tight_layout(rect=(0, 0.03 * lines, 1, 1))
    # written without the alpha channel, which saves a tenth of the file on a busy picture
    fig.canvas.draw()
    from PIL import Image
    Image.fromarray(np.asarray(fig.canvas.buffer_rgba())[..., :3]).save(path, format="png", optimize=True)
    import matplotlib.pyplot as plt
    plt.close(fig)


def netlist_names(sources, folders):
    """Legend words of each source's runs of one curve, empty for a single source."""
    if len(sources) == 1:
        return [""]
    names = [core_words(group) for group in folders]
    if len(set(names)) < len(names) or not all(names):
        names = [f"{name} ({source.folder})" if name else source.folder for name, source in zip(names, sources)]
    return names


def tagged(text, name):
    return f"{text}, {name}" if name else text


def slashed(values, form):
    return " / ".join(format(value, form) for value in values)


def suffix(names):
    """The sources' names after a title's figures, when there are two."""
    return "" if len(names) == 1 else f" ({' / '.join(names)})"


def caption(sources, names, folders, benches):
    lines = []
    for source, name, group in zip(sources, names, folders):
        netlists = " / ".join(sorted({netlist_words(extracted_cells(folder)) for folder in group}))
        line = f"{benches}, {source.words}; {netlists}"
        lines.append(f"{name}: {line}" if name else line)
    return "\n".join(lines)


def line_style(index):
    return {"linestyle": LINE_STYLES[index], "markerfacecolor": MARKER_FACES[index]}


def legend_size(sources):
    return {} if len(sources) == 1 else {"fontsize": 7}


def corner_transfers(root):
    runs = {}
    for corner in CORNERS:
        folder = run_folder(root, "inl", corner)
        vdd = measure.read_supply(folder / "run.sp")
        pixel, output = transfer(measure.read_waves(folder / "waves.txt", measure.REQUIRED["inl"]), vdd)
        runs[corner] = {"folder": folder, "pixel_mv": pixel, "output_mv": output,
                        "residual_pct": linearity_residual(pixel, output)}
    return runs


def plot_transfer(sources, out):
    fig, (curve, residual) = figure(2, [3, 2])
    data = [corner_transfers(source.root) for source in sources]
    folders = [[run["folder"] for run in runs.values()] for runs in data]
    names = netlist_names(sources, folders)
    worst = []
    for index, (runs, name) in enumerate(zip(data, names)):
        errors = []
        for number, (corner, run) in enumerate(runs.items()):
            errors.append(np.max(np.abs(run["residual_pct"])))
            style = {"color": f"C{number}", "markersize": 3, "marker": "o", **line_style(index)}
            curve.plot(run["pixel_mv"], run["output_mv"], **style,
                       label=tagged(f"{corner}, INL {errors[-1]:.3f}%", name))
            residual.plot(run["pixel_mv"], run["residual_pct"], label=tagged(corner, name), **style)
        worst.append(max(errors))
    curve.set_ylabel("out - vref (mV)")
    curve.legend(loc="upper left", **legend_size(sources))
    residual.set_ylabel("residual (% of full scale)")
    residual.set_xlabel("sense-node difference, reset minus signal sample (mV)")
    finish(fig, f"Transfer curve and INL residual from a least-squares line, worst {slashed(worst, '.3f')}% "
           f"(limit {INL_LIMIT_PCT}%){suffix(names)}",
           caption(sources, names, folders, f"inl at {', '.join(CORNERS)}"), out)


def plot_modes(sources, out):
    fig, (curve, residual) = figure(2, [3, 2])
    data = [mode_transfers(source.root) for source in sources]
    folders = [[mode["folder"] for mode in modes.values()] for modes in data]
    names = netlist_names(sources, folders)
    inl = [{gain: np.max(np.abs(mode["residual_pct"])) for gain, mode in modes.items()} for modes in data]
    for index, (modes, name) in enumerate(zip(data, names)):
        for number, (gain, mode) in enumerate(modes.items()):
            pixel = mode["pixel_mv"]
            style = {"color": f"C{number}", "markersize": 3, "marker": "o", **line_style(index)}
            curve.plot(pixel, mode["output_mv"], **style, label=tagged(
                f"gain {gain}, full scale {np.ptp(pixel):.0f} mV, INL {inl[index][gain]:.3f}%", name))
            if index == 0:
                curve.axvline(pixel.max(), color=f"C{number}", linestyle=":", linewidth=1)
            residual.plot(pixel, mode["residual_pct"], **style, label=tagged(f"gain {gain}", name))
    curve.set_ylabel("out - vref (mV)")
    curve.legend(loc="lower right", **legend_size(sources))
    residual.set_ylabel("residual (% of the mode's full scale)")
    residual.set_xlabel("sense-node difference, reset minus signal sample (mV)")
    worst = ", ".join(f"{slashed([values[gain] for values in inl], '.3f')}% at gain {gain}" for gain in GAINS)
    finish(fig, f"Gain modes at {MODE_CORNER}, INL {worst} (limit {INL_LIMIT_PCT}%){suffix(names)}",
           caption(sources, names, folders, f"inl at {MODE_CORNER} (gain 1), inl_modes at gains 2 and 4"), out)


def plot_noise(sources, out):
    fig, axes = figure()
    terms = [*NOISE_TERMS, NOISE_TOTAL]
    groups = len(terms) + len(NOISE_MODES)
    width = 0.8 / (len(CORNERS) * len(sources))
    folders = [[run_folder(source.root, "noise", corner, "_temp_85") for corner in CORNERS] for source in sources]
    names = netlist_names(sources, folders)
    for number, corner in enumerate(CORNERS):
        for index, (group, name) in enumerate(zip(folders, names)):
            log = group[number] / "run.log"
            values = noise_terms(log)
            heights = [*(values[term] for term in terms), *mode_totals(log).values()]
            bar = number * len(sources) + index
            places = np.arange(groups) + (bar - (len(CORNERS) * len(sources) - 1) / 2) * width
            bars = axes.bar(places, heights, width, label=tagged(corner, name), color=f"C{number}",
                            **({} if index == 0 else {"alpha": 0.45, "hatch": "///", "edgecolor": f"C{number}"}))
            if len(sources) == 1:
                axes.bar_label(bars, fmt="%.0f", fontsize=7, padding=1)
            else:
                axes.bar_label(bars, fmt="%.0f", fontsize=5.5, padding=1, rotation=90)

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
    axes.legend(loc="upper left", **({} if len(sources) == 1 else {"fontsize": 7, "ncol": 2}))
    finish(fig, "Readout noise terms at gain 1 and totals at every gain, 85 C, estimated from .noise",
           caption(sources, names, folders, f"noise at {', '.join(CORNERS)} and 85 C"), out)


def plot_settling(sources, out, corner="slow_cold"):
    folders = [[run_folder(source.root, "settle", corner)] for source in sources]
    names = netlist_names(sources, folders)
    fig, (whole, close) = figure(2, [2, 3])
    band = measure.SETTLE_TOLERANCE * 1e3
    slowest = []
    for index, (group, name) in enumerate(zip(folders, names)):
        vdd = measure.read_supply(group[0] / "run.sp")
        traces, worst = full_scale_steps(settling_traces(
            measure.read_waves(group[0] / "waves.txt", measure.REQUIRED["settle"]), vdd))
        slowest.append(worst["settle_ns"])
        for number, trace in enumerate(traces):
            style = {"color": f"C{number}", "linestyle": LINE_STYLES[index]}
            whole.plot(trace["time_ns"], trace["error_mv"], **style)
            close.plot(trace["time_ns"], trace["error_mv"], **style, label=tagged(
                f"step {trace['step_mv']:+.0f} mV, settled in {trace['settle_ns']:.0f} ns", name))
    close.axhspan(-band, band, color="green", alpha=0.15, label=f"within {band} mV")
    for axes in (whole, close):
        axes.axvline(SETTLE_LIMIT_NS, color="red", linestyle="--", linewidth=1)
    close.axvline(SETTLE_LIMIT_NS, color="red", linestyle="--", linewidth=1, label=f"limit {SETTLE_LIMIT_NS} ns")
    close.set_ylim(-8 * band, 8 * band)
    whole.set_ylabel("out - final (mV)")
    close.set_ylabel("out - final (mV)")
    close.set_xlabel("time after the signal sample edge (ns)")
    close.legend(loc="upper right", **legend_size(sources))
    finish(fig, f"Settling after a full-scale step at {corner}, "
           f"{slashed(slowest, '.0f')} ns to {band} mV{suffix(names)}",
           caption(sources, names, folders, f"settle at {corner}"), out)


def plot_trim_search(sources, out, corner="tt"):
    folders = [[run_folder(source.root, "cal", corner)] for source in sources]
    names = netlist_names(sources, folders)
    searches = []
    for group in folders:
        vdd = measure.read_supply(group[0] / "run.sp")
        waves = measure.read_waves(group[0] / "waves.txt", measure.REQUIRED["cal"])
        start, ready = search_window(waves, vdd)
        step_out = trim_step(group[0]) * 1e-3
        searches.append({"waves": waves, "vdd": vdd, "start": start, "ready": ready,
                         "result": measure.figures_cal(waves, vdd, step_out)})
    fig, (code, output) = figure(2, [2, 3])
    shown = max(search["ready"] - search["start"] for search in searches) + 0.8e-6
    for index, (search, name) in enumerate(zip(searches, names)):
        waves = search["waves"]
        inside = (waves["time"] >= search["start"] - 0.3e-6) & (waves["time"] <= search["start"] + shown)
        time = (waves["time"][inside] - search["start"]) * 1e6
        style = {"linestyle": LINE_STYLES[index]}
        code.step(time, code_trace(waves, search["vdd"])[inside], where="post", color="C0", **style,
                  label=tagged("code", name))
        output.plot(time, waves["out"][inside], color="C0", label=tagged("out", name), **style)
        output.plot(time, waves["ready"][inside], color="C1", label=tagged("ready", name), linewidth=0.8, **style)
        for axes in (code, output):
            axes.axvline((search["ready"] - search["start"]) * 1e6, color="0.4", linestyle=":", linewidth=1)
    code.set_ylabel("plate code")
    code.set_ylim(0, 255)
    # the plates carry the trial code in compare mode, then mid-scale except during each transfer
    code.text(0.01, 0.08, "trial codes, then mid-scale outside transfer", transform=code.transAxes,
              ha="left", fontsize=7.5, color="0.3")
    if len(sources) > 1:
        code.legend(loc="upper right", fontsize=7)
    output.set_ylabel("voltage (V)")
    output.set_xlabel("time after rst_n rises (us)")
    output.legend(loc="upper right", **legend_size(sources))
    results = [search["result"] for search in searches]
    codes = slashed([result["code"] for result in results], "d")
    cycles = slashed([result["cal_cycles"] for result in results], "d")
    left = slashed([result["offset_mv"] for result in results], ".2f")
    finish(fig, f"Trim search at {corner}: code {codes}, ready after {cycles} cycles, "
           f"{left} mV left at the pixel node{suffix(names)}",
           caption(sources, names, folders, f"cal at {corner}, nominal sample"), out)


def plot_offset_histogram(sources, out):
    spreads = [offset_spread(source.root) for source in sources]
    folders = [[folder for corner in spread.values() for folder in corner["folders"]] for spread in spreads]
    names = netlist_names(sources, folders)
    steps = step_words([[step for corner in spread.values() for step in corner["step_mv"]] for spread in spreads],
                       names)
    fig, axes = figure(2, columns=len(CORNERS), sharex="row", sharey="row")
    rows = (("before_mv", "before trim"), ("after_mv", "after trim"))
    for row, (key, words) in enumerate(rows):
        edges = symmetric_edges(np.concatenate([spread[corner][key] for spread in spreads for corner in CORNERS]))
        for column, corner in enumerate(CORNERS):
            panel = axes[row][column]
            for index, (spread, name) in enumerate(zip(spreads, names)):
                values = spread[corner]
                figure_words = (f"sigma {values['sigma_before_mv']:.2f} mV" if key == "before_mv"
                                else f"at most {values['worst_after_mv']:.2f} mV")
                if index == 0:
                    panel.hist(values[key], edges, color=f"C{column}", alpha=0.6, label=tagged(figure_words, name))
                else:
                    panel.hist(values[key], edges, histtype="step", color="0.15", linestyle="--", linewidth=1.2,
                               label=tagged(figure_words, name))
            if key == "after_mv":
                for limit in (-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV):
                    panel.axvline(limit, color="red", linestyle="--", linewidth=1)
                reach = max(edges[-1], 1.1 * OFFSET_LIMIT_MV)
                panel.set_xlim(-reach, reach)
            if row == 0:
                panel.set_title(corner, fontsize=9)
            panel.yaxis.get_major_locator().set_params(integer=True)
            panel.legend(loc="upper left", fontsize=7)
        axes[row][0].set_ylabel(f"samples, {words}")
        label = f"offset {words} at the pixel node (mV)"
        if key == "before_mv":
            less = f"after trim less the code's steps of {steps} from mid-scale"
            label += (", " if len(label) + len(less) < TITLE_CHARACTERS else ",\n") + less
        axes[row][len(CORNERS) // 2].set_xlabel(label)
    counts = {len(spread[corner]["samples"]) for spread in spreads for corner in CORNERS}
    count = " / ".join(str(number) for number in sorted(counts))
    finish(fig, f"Offset at the pixel node before and after trim over {count} mismatch samples a corner "
           f"(limit {OFFSET_LIMIT_MV} mV after trim)",
           caption(sources, names, folders, f"cal at {', '.join(CORNERS)}, mismatch samples"), out)


PLOTS = {
    "curve_transfer.png": plot_transfer,
    "curve_modes.png": plot_modes,
    "curve_noise.png": plot_noise,
    "curve_settling.png": plot_settling,
    "curve_trim_search.png": plot_trim_search,
    "curve_offset_histogram.png": plot_offset_histogram,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="?", default="build/signoff/column", help="signoff output folder")
    parser.add_argument("--schematic", metavar="FOLDER",
                        help="signoff output folder of the same benches with the core as schematic, "
                             "drawn beside the first")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        sources = [Runs(Path(args.runs), run_words(args.runs), "main folder")]
        if args.schematic:
            require_core_extracted(args.runs)
            require_core_schematic(args.schematic)
            sources.append(Runs(Path(args.schematic), run_words(args.schematic), "--schematic folder"))
        for name, plot in PLOTS.items():
            plot(sources, out / name)
            print(f"curves: wrote {out / name}")
    except MeasureError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
