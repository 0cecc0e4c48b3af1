#!/usr/bin/env python3
"""Longest integration for a stated photoresponse error, from the integration bench at two line periods."""

import argparse
import math
import sys
from pathlib import Path

import measure
from measure import MeasureError

LIMIT_PCT = 0.5
MIN_SPAN_US = 1.0
MIN_FULL_SCALE_MV = 100.0


def integration_error(first, second, limit_pct=LIMIT_PCT):
    """Output change for one photocharge between two integrations, as a share of full scale.

    The error is taken as proportional to the integration time, so the larger of the dark and the
    full-scale change over the extra time gives the rate, and the limit over the rate the longest
    integration.
    """
    short, long = sorted((first, second), key=lambda run: run["integration_us"])
    span = long["integration_us"] - short["integration_us"]
    if span < MIN_SPAN_US:
        raise MeasureError(f"the two integrations differ by {span:.3g} us only")
    full_scale = short["bright_mv"] - short["dark_mv"]
    if full_scale < MIN_FULL_SCALE_MV:
        raise MeasureError(f"full scale of {full_scale:.3g} mV is no full-scale line")
    dark = (long["dark_mv"] - short["dark_mv"]) / full_scale * 100
    bright = (long["bright_mv"] - short["bright_mv"]) / full_scale * 100
    rate = max(abs(dark), abs(bright)) / span
    return {
        "short_us": short["integration_us"],
        "long_us": long["integration_us"],
        "full_scale_mv": full_scale,
        "dark_change_pct": dark,
        "bright_change_pct": bright,
        "response_change_pct": bright - dark,
        "rate_pct_per_us": rate,
        "longest_us": limit_pct / rate if rate > 0 else math.inf,
    }


def read_runs(folder):
    """Figures of each run of the integration bench under a signoff output folder, by corner."""
    runs = {}
    for waves in sorted(Path(folder).glob("spec/integration/*/waves.txt")):
        corner = waves.parent.name.split("_tline_")[0]
        vdd = measure.read_supply(waves.parent / "run.sp")
        figures = measure.figures_integration(measure.read_waves(waves, measure.REQUIRED["integration"]), vdd)
        runs.setdefault(corner, []).append(figures)
    if not runs:
        raise MeasureError(f"{folder}: no run of the integration bench")
    for corner, found in runs.items():
        if len(found) != 2:
            raise MeasureError(f"{corner}: {len(found)} runs of the integration bench, 2 expected")
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="signoff output folder of the integration runs")
    parser.add_argument("--limit-pct", type=float, default=LIMIT_PCT, help="stated error, in %% of full scale")
    args = parser.parse_args(argv)
    try:
        results = {corner: integration_error(*found, args.limit_pct) for corner, found in read_runs(args.folder).items()}
    except MeasureError as error:
        print(f"integration: {error}", file=sys.stderr)
        return 1
    for corner, figures in results.items():
        for name, value in figures.items():
            print(f"{corner} {name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
