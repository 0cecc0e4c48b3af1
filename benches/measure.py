#!/usr/bin/env python3
"""Figures of the whole-column benches, from the waveforms that each deck writes."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CLOCK_PERIOD = 100e-9
SETTLE_TOLERANCE = 0.5e-3
MIN_SETTLED_SPAN = 20e-9
TRIM_MID_SCALE = 128
INL_LEVELS = 17
INL_MODE_LEVELS = 9     # the inl_modes deck at gains 2 and 4


class MeasureError(Exception):
    pass


# WAVEFORM FILE
# ngspice names of the column bench's vectors
ALIASES = {
    "v(pd)": "sn",
    "v(out)": "out",
    "v(vref)": "vref",
    "v(valid)": "valid",
    "v(ready)": "ready",
    "v(rst_n)": "rst_n",
    "i(vdd)": "idd",
    "v(xcol.shs)": "shs",
    "v(xcol.shr)": "shr",
    **{f"v(xcol.p{bit})": f"p{bit}" for bit in range(8)},
    "v(gain0)": "gain0",
    "v(gain1)": "gain1",
}


def read_waves(path, required):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: too short")
    names = lines[0].split()
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    waves = {ALIASES.get(name, name): data[:, index] for index, name in enumerate(names)}
    if "idd" in waves and "i(vdd)" in names:
        waves["idd"] = -waves["idd"]
    missing = [name for name in ("time", *required) if name not in waves]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    steps = np.diff(waves["time"])
    if np.any(steps < 0):
        raise MeasureError(f"{path}: time runs backwards")
    # steps below the printed precision repeat a time; the later sample stands
    keep = np.append(steps > 0, True)
    return {name: values[keep] for name, values in waves.items()}


def read_supply(deck):
    """Supply of one run, from the last .param vdd of the deck that signoff wrote."""
    deck = Path(deck)
    if not deck.is_file():
        raise MeasureError(f"{deck}: no deck")
    values = [line.split("=", 1)[1] for line in deck.read_text().splitlines()
              if line.lower().replace(" ", "").startswith(".paramvdd=")]
    if not values:
        raise MeasureError(f"{deck}: no .param vdd")
    try:
        return float(values[-1].split()[0])
    except ValueError:
        raise MeasureError(f"{deck}: unreadable supply {values[-1]!r}") from None


# BASIC MEASURES
def crossings(time, signal, level, rising):
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, at):
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"no sample at {at:.4g} s")
    return float(np.interp(at, time, signal))


def mean_between(time, signal, start, end):
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {end:.4g} s is outside the run")
    grid = np.linspace(start, end, 200)
    return float(np.mean(np.interp(grid, time, signal)))


def last_before(edges, at):
    earlier = edges[edges < at]
    if earlier.size == 0:
        raise MeasureError(f"no edge before {at:.4g} s")
    return float(earlier[-1])


def settle_time(time, signal, edge, end, tolerance):
    """Time from edge until the signal stays within tolerance of its value at end."""
    final = value_at(time, signal, end)
    window = (time >= edge) & (time <= end)
    outside = np.nonzero(np.abs(signal[window] - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    times = time[window]
    settled = times[outside[-1]]
    # a crossing of the final value in the last few samples is no settling
    if end - settled < MIN_SETTLED_SPAN:
        raise MeasureError("never settled before the end of the window")
    return float(settled - edge)


# LINE RECORDS
@dataclass
class Line:
    valid_rise: float
    valid_fall: float
    shs_fall: float
    shr_fall: float
    reset_level: float
    signal_level: float
    out: float
    vref: float
    code: int | None

    @property
    def pixel_difference(self):
        return self.reset_level - self.signal_level

    @property
    def output_difference(self):
        return self.out - self.vref


def read_lines(waves, vdd, after=None):
    half = vdd / 2
    time = waves["time"]
    valid_rises = crossings(time, waves["valid"], half, True)
    if after is not None:
        valid_rises = valid_rises[valid_rises > after]
    valid_falls = crossings(time, waves["valid"], half, False)
    shs_falls = crossings(time, waves["shs"], half, False)
    shr_falls = crossings(time, waves["shr"], half, False)
    records = []
    for rise in valid_rises:
        later = valid_falls[valid_falls > rise]
        if later.size == 0:
            break
        fall = float(later[0])
        shs_fall = last_before(shs_falls, rise)
        shr_fall = last_before(shr_falls, shs_fall)
        hold = (fall - 30e-9, fall - 5e-9)
        code = None
        if all(f"p{bit}" in waves for bit in range(8)):
            code = sum((value_at(time, waves[f"p{bit}"], hold[1]) > half) << bit for bit in range(8))
        records.append(Line(
            valid_rise=float(rise), valid_fall=fall, shs_fall=shs_fall, shr_fall=shr_fall,
            reset_level=value_at(time, waves["sn"], shr_fall),
            signal_level=value_at(time, waves["sn"], shs_fall),
            out=mean_between(time, waves["out"], *hold),
            vref=mean_between(time, waves["vref"], *hold),
            code=code,
        ))
    if not records:
        raise MeasureError("no line was read (valid never rose and fell)")
    return records


def gain(first, second):
    span = second.pixel_difference - first.pixel_difference
    if abs(span) < 1e-3:
        raise MeasureError("the two lines have the same pixel difference")
    return (second.output_difference - first.output_difference) / span


def integral_nonlinearity(pixel, output):
    """Worst distance from the least-squares line, as a share of the fitted full scale."""
    pixel = np.asarray(pixel, dtype=float)
    output = np.asarray(output, dtype=float)
    if pixel.size < 3:
        raise MeasureError("linearity needs at least three levels")
    slope, intercept = np.polyfit(pixel, output, 1)
    residual = output - (slope * pixel + intercept)
    full_scale = abs(slope) * (pixel.max() - pixel.min())
    if full_scale <= 0:
        raise MeasureError("no output span")
    return float(np.max(np.abs(residual)) / full_scale * 100)


def cycles_between(start, end):
    return int(math.ceil((end - start) / CLOCK_PERIOD - 1e-6))


# BENCH FIGURES
def supply_after_ready(waves, vdd):
    """Mean supply current in A from the first rise of ready to the end of the run."""
    time = waves["time"]
    ready = crossings(time, waves["ready"], vdd / 2, True)
    if ready.size == 0:
        raise MeasureError("ready never rose")
    return mean_between(time, waves["idd"], float(ready[0]), float(time[-1]))


def figures_line(waves, vdd):
    records = read_lines(waves, vdd)
    if len(records) < 2:
        raise MeasureError("the line bench needs a dark and a bright line")
    dark, bright = records[0], records[-1]
    result = {
        "gain": gain(dark, bright),
        "idd_ua": supply_after_ready(waves, vdd) * 1e6,
        "pixel_swing_mv": bright.pixel_difference * 1e3,
    }
    for index, record in enumerate(records):
        result[f"out{index}_v"] = record.out
    return result


def pixel_offset(record, line_gain):
    return record.output_difference / line_gain - record.pixel_difference


def calibration_window(waves, vdd):
    """Times at which rst_n first rises and ready first rises after it."""
    time = waves["time"]
    # A run started from zero with the supply on may glitch ready and valid before rst_n rises.
    start = crossings(time, waves["rst_n"], vdd / 2, True)
    ready = crossings(time, waves["ready"], vdd / 2, True)
    if start.size == 0:
        raise MeasureError("no calibration seen (rst_n never rose)")
    ready = ready[ready > start[0]]
    if ready.size == 0:
        raise MeasureError("no calibration seen (ready never rose after rst_n)")
    return float(start[0]), float(ready[0])


def figures_cal(waves, vdd, step_out, skip=0):
    start, ready = calibration_window(waves, vdd)
    records = read_lines(waves, vdd, after=ready)[skip:]
    if len(records) < 2:
        raise MeasureError("the cal bench needs a dark and a bright line")
    dark, bright = records[0], records[-1]
    line_gain = gain(dark, bright)
    if dark.code is None:
        raise MeasureError("the trim code was not written")
    offset = pixel_offset(dark, line_gain)
    untrimmed = offset - (dark.code - TRIM_MID_SCALE) * step_out / line_gain
    return {
        "offset_mv": abs(offset) * 1e3,
        "offset_signed_mv": offset * 1e3,
        "offset_untrimmed_mv": untrimmed * 1e3,
        "residual_steps": offset * line_gain / step_out,
        "cal_cycles": cycles_between(start, ready),
        "code": dark.code,
        "gain": line_gain,
    }


def figures_inl(waves, vdd, levels=INL_LEVELS):
    records = read_lines(waves, vdd)
    if len(records) != levels:
        raise MeasureError(f"linearity needs {levels} levels, {len(records)} read")
    pixel = [record.pixel_difference for record in records]
    output = [record.output_difference for record in records]
    return {
        "inl_pct": integral_nonlinearity(pixel, output),
        "pixel_swing_mv": (max(pixel) - min(pixel)) * 1e3,
        "gain": float(np.polyfit(pixel, output, 1)[0]),
    }


def figures_settle(waves, vdd):
    records = read_lines(waves, vdd)
    time = waves["time"]
    times = [settle_time(time, waves["out"], record.shs_fall, record.valid_fall - 5e-9, SETTLE_TOLERANCE)
             for record in records]
    # out when valid rises against out at the end of valid, the worst line
    errors = [value_at(time, waves["out"], record.valid_rise) - value_at(time, waves["out"], record.valid_fall - 5e-9)
              for record in records]
    worst = max(errors, key=abs)
    return {"settle_ns": max(times) * 1e9, "settle_first_ns": times[0] * 1e9, "lines": len(records),
            "valid_error_mv": abs(worst) * 1e3, "valid_error_signed_mv": worst * 1e3}


# COLUMN GAIN MODES
GAIN_CODES = {(0, 0): 1, (1, 0): 2, (0, 1): 4, (1, 1): 4}


def gain_mode(waves, vdd, at):
    """Column gain selected by the gain pins at a time."""
    time = waves["time"]
    bits = tuple(int(value_at(time, waves[name], at) > vdd / 2) for name in ("gain0", "gain1"))
    return GAIN_CODES[bits]


def calibrations(waves, vdd):
    """(rst_n rise, ready rise) of every calibration in the run."""
    time = waves["time"]
    starts = crossings(time, waves["rst_n"], vdd / 2, True)
    readies = crossings(time, waves["ready"], vdd / 2, True)
    windows = []
    for start in starts:
        ready = readies[readies > start]
        if ready.size == 0:
            raise MeasureError(f"no ready after the reset release at {start:.4g} s")
        windows.append((float(start), float(ready[0])))
    return windows


def figures_gain(waves, vdd):
    windows = calibrations(waves, vdd)
    if len(windows) != 2:
        raise MeasureError(f"the gain bench calibrates twice, {len(windows)} calibrations seen")
    (_, ready_first), (start_mode, ready_mode) = windows
    first = [record for record in read_lines(waves, vdd, after=ready_first) if record.valid_fall < start_mode]
    mode = read_lines(waves, vdd, after=ready_mode)
    if len(first) < 2 or len(mode) < 2:
        raise MeasureError("each calibration needs a dark and a bright line after it")
    reference = gain_mode(waves, vdd, first[0].valid_rise)
    selected = gain_mode(waves, vdd, mode[0].valid_rise)
    if reference != 1 or selected == 1:
        raise MeasureError(f"the gain bench reads gain 1 and then gain 2 or 4, not {reference} and {selected}")
    gain_first = gain(first[0], first[-1])
    gain_selected = gain(mode[0], mode[-1])
    return {
        "mode": selected,
        "gain_first": gain_first,
        "gain": gain_selected,
        "gain_error_pct": (gain_selected / (selected * gain_first) - 1) * 100,
        "offset_mv": abs(pixel_offset(mode[0], gain_selected)) * 1e3,
        "offset_signed_mv": pixel_offset(mode[0], gain_selected) * 1e3,
        "offset_first_mv": abs(pixel_offset(first[0], gain_first)) * 1e3,
        "cal_cycles": cycles_between(start_mode, ready_mode),
        "pixel_swing_mv": mode[-1].pixel_difference * 1e3,
    }


def figures_integration(waves, vdd):
    records = read_lines(waves, vdd)
    if len(records) != 3:
        raise MeasureError(f"the integration bench reads 3 lines, {len(records)} read")
    dark, bright = records[1], records[2]
    return {
        "integration_us": (dark.shs_fall - dark.shr_fall) * 1e6,
        "dark_mv": dark.output_difference * 1e3,
        "bright_mv": bright.output_difference * 1e3,
        "sn_dark_mv": dark.pixel_difference * 1e3,
        "sn_bright_mv": bright.pixel_difference * 1e3,
    }


REQUIRED = {
    "line": ("out", "vref", "sn", "valid", "shs", "shr", "ready", "idd"),
    "cal": ("out", "vref", "sn", "valid", "shs", "shr", "ready", "rst_n", *(f"p{bit}" for bit in range(8))),
    "inl": ("out", "vref", "sn", "valid", "shs", "shr"),
    "settle": ("out", "vref", "sn", "valid", "shs", "shr"),
    "integration": ("out", "vref", "sn", "valid", "shs", "shr"),
    "gain": ("out", "vref", "sn", "valid", "shs", "shr", "ready", "rst_n", "gain0", "gain1"),
}


def run(bench, path, vdd, step_out=None, skip=0, levels=INL_LEVELS):
    waves = read_waves(path, REQUIRED[bench])
    if bench == "line":
        return figures_line(waves, vdd)
    if bench == "cal":
        if step_out is None:
            raise MeasureError("the cal figures need --step-mv")
        return figures_cal(waves, vdd, step_out, skip)
    if bench == "inl":
        return figures_inl(waves, vdd, levels)
    if bench == "integration":
        return figures_integration(waves, vdd)
    if bench == "gain":
        return figures_gain(waves, vdd)
    return figures_settle(waves, vdd)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(REQUIRED))
    parser.add_argument("--waves", help="waveform file (default: waves.txt in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None, help="supply (default: $SIGNOFF_VDD)")
    parser.add_argument("--step-mv", type=float, default=None, help="one trim step at the output")
    parser.add_argument("--skip-lines", type=int, default=0, help="lines read before the judged ones (cal)")
    parser.add_argument("--levels", type=int, default=INL_LEVELS, help="levels of the inl deck (inl)")
    args = parser.parse_args(argv)
    try:
        path = args.waves or Path(os.environ["SIGNOFF_DIR"]) / "waves.txt"
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        step = None if args.step_mv is None else args.step_mv * 1e-3
        figures = run(args.bench, path, vdd, step, args.skip_lines, args.levels)
    except KeyError as error:
        print(f"measure: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
