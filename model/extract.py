#!/usr/bin/env python3
"""Parameters of the column model from block simulations at the corner that signoff sets."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model/decks"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

SN_LEVELS = (-0.45, -0.40, -0.35, -0.30, -0.25, -0.20, -0.15, -0.10, -0.05, 0.0, 0.05)
SN_LOW, SN_HIGH = -0.45, 0.05
HOLD_LEVELS = 3
TRIM_BITS = 8
COMPARE_DECK = ROOT / "benches/compare.sp"
SETTLED_V = 50e-6        # largest move of the offset over its last 100 ns

# Messages of ngspice that void a run even when it prints figures afterwards.
FAILURES = (
    "Timestep too small",
    "simulation(s) aborted",
    "Transient op started",
    "doAnalyses",
    "Error:",
    "ERROR",
    "no such vector",
    "is not available",
)

PARAMETER_ORDER = (
    "sn_reset_v",
    "sn_cap0", "sn_cap1", "sn_cap2",
    "sn_leak0", "sn_leak1",
    "fol0", "fol1", "fol2", "fol3",
    "hold_gain_r", "hold_shift_r", "hold_gain_s", "hold_shift_s",
    "c_r", "c_s", "c_f", "c_x",
    *(f"trim_step{bit}" for bit in range(TRIM_BITS)),
    "ota_gain", "ota_gbw_hz",
    "offset_v", "offset_col_v",
    "decision_v",
)


class ExtractError(Exception):
    pass


# READERS
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"


def to_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ExtractError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ExtractError(f"{what}: {text}")
    return value


def read_figures(log, names, deck):
    """Last value printed as 'name = value' for each name."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if not found:
            raise ExtractError(f"{deck}: no figure {name}")
        figures[name] = to_number(found[-1], f"{deck}: {name}")
    return figures


def read_rows(log, tag, width, deck):
    """Rows printed as 'tag field ...', each field a number."""
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != width + 1:
            raise ExtractError(f"{deck}: {tag} line with {len(fields) - 1} fields, not {width}")
        rows.append(fields[1:])
    if not rows:
        raise ExtractError(f"{deck}: no {tag} lines")
    return rows


def read_table(path, names):
    """wrdata file with a header line and one scale; columns by name."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path.name}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ExtractError(f"{path.name}: no data")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise ExtractError(f"{path.name}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ExtractError(f"{path.name}: line {number} has {len(fields)} fields, not {len(header)}")
        rows.append([to_number(field, f"{path.name}: line {number}") for field in fields])
    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in (header[0], *names)}


# FITS
def fit_polynomial(u, y, degree):
    """Least-squares coefficients, lowest power first."""
    u = np.asarray(u, dtype=float)
    y = np.asarray(y, dtype=float)
    if u.shape != y.shape or len(u) <= degree:
        raise ExtractError(f"fit of degree {degree}: {len(u)} points")
    if not (np.all(np.isfinite(u)) and np.all(np.isfinite(y))):
        raise ExtractError(f"fit of degree {degree}: a point is not finite")
    return list(np.polynomial.polynomial.polyfit(u, y, degree))


def within_range(u, low=SN_LOW, high=SN_HIGH, tolerance=1e-6):
    u = np.asarray(u, dtype=float)
    return (u >= low - tolerance) & (u <= high + tolerance)


def sense_node(table, cap_rows):
    u = table["v-sweep"]
    inside = within_range(u)
    if np.count_nonzero(inside) < 20:
        raise ExtractError("pixel: the DC sweep covers too little of the sense-node range")
    if u[inside].min() > SN_LOW + 1e-3 or u[inside].max() < SN_HIGH - 1e-3:
        raise ExtractError("pixel: the DC sweep does not span the sense-node range")
    fol = fit_polynomial(u[inside], table["v(col)"][inside], 3)
    leak = fit_polynomial(u[inside], table["i(vmeter)"][inside], 1)

    levels = np.array([to_number(row[0], "pixel: sn_cap_at level") for row in cap_rows])
    caps = np.array([to_number(row[1], "pixel: sn_cap_at value") for row in cap_rows])
    if len(set(np.round(levels, 6))) < 4:
        raise ExtractError("pixel: fewer than four sense-node capacitance levels")
    if np.any(~within_range(levels)):
        raise ExtractError("pixel: a capacitance level lies outside the sense-node range")
    cap = fit_polynomial(levels, caps, 2)
    return {
        "sn_cap0": cap[0], "sn_cap1": cap[1], "sn_cap2": cap[2],
        "sn_leak0": leak[0], "sn_leak1": leak[1],
        "fol0": fol[0], "fol1": fol[1], "fol2": fol[2], "fol3": fol[3],
    }


def hold_lines(rows):
    """Gain and shift of the held level against col, for the reset (r) and signal (s) holds."""
    result = {}
    for side in ("r", "s"):
        points = [row for row in rows if row[0] == side]
        if len(points) != HOLD_LEVELS:
            raise ExtractError(f"hold: {len(points)} levels on side {side}, not {HOLD_LEVELS}")
        column = np.array([to_number(row[1], f"hold {side}: col") for row in points])
        held = np.array([to_number(row[2], f"hold {side}: held level") for row in points])
        if np.ptp(column) < 0.3:
            raise ExtractError(f"hold: the column levels of side {side} span under 0.3 V")
        shift, gain = fit_polynomial(column, held, 1)
        result[f"hold_gain_{side}"] = gain
        result[f"hold_shift_{side}"] = shift
    return result


def capacitances(figures):
    """c_r, c_s, c_f and c_x from the port capacitances that the caps deck prints."""
    c_r = figures["cap_hr_br"]
    c_f = figures["cap_x_out"]
    # hs takes its switch's capacitance along when it joins x, so that belongs to c_s
    c_s = figures["cap_hs_total"] - figures["cap_hs_br"] + figures["cap_hs_open"]
    c_x_amplifier = figures["cap_x_total"] - c_f - figures["cap_hs_open"]
    c_x_sampler = figures["cap_br_total"] - figures["cap_br_hr"] - figures["cap_br_hs"]
    return {"c_r": c_r, "c_s": c_s, "c_f": c_f, "c_x": c_x_amplifier + c_x_sampler}


def trim_steps(charges, c_f):
    if len(charges) != TRIM_BITS:
        raise ExtractError(f"trim: {len(charges)} bits, not {TRIM_BITS}")
    if not c_f > 0:
        raise ExtractError("trim: c_f is not positive")
    return {f"trim_step{bit}": charge / c_f for bit, charge in enumerate(charges)}


def decision_voltage(offset_steps, step_out_mv):
    """Closed-loop error at which compare mode drops a bit: half a step above the zero, moved by the decision offset."""
    if not step_out_mv > 0:
        raise ExtractError("decision: the trim step at out is not positive")
    if not -1.0 < offset_steps < 1.0:
        raise ExtractError(f"decision: offset of {offset_steps:g} steps lies outside the compare grid")
    return (0.5 + offset_steps) * step_out_mv * 1e-3


# SANITY
def sanity_ranges(vdd):
    return {
        "sn_reset_v": (vdd - 0.05, vdd + 0.05),
        "sn_cap0": (15e-15, 40e-15),
        "sn_cap1": (-20e-15, 20e-15),
        "sn_cap2": (-50e-15, 50e-15),
        "sn_leak0": (-2e-9, 2e-9),
        "sn_leak1": (-5e-9, 5e-9),
        "fol0": (0.5, 1.1),
        "fol1": (0.75, 0.95),
        "fol2": (-1.0, 1.0),
        "fol3": (-5.0, 5.0),
        "hold_gain_r": (0.98, 1.01),
        "hold_shift_r": (-0.01, 0.01),
        "hold_gain_s": (0.98, 1.01),
        "hold_shift_s": (-0.01, 0.01),
        "c_r": (0.9e-12, 2.6e-12),
        "c_s": (0.9e-12, 2.6e-12),
        "c_f": (0.9e-12, 2.6e-12),
        "c_x": (0.3e-12, 1.2e-12),
        "trim_step0": (0.4e-3, 0.8e-3),
        "ota_gain": (1e3, 1e6),
        "ota_gbw_hz": (5e6, 2e8),
        "offset_v": (-0.3, 0.3),
        "offset_col_v": (0.5, 1.1),
    }


def check(parameters, vdd, names=PARAMETER_ORDER):
    missing = [name for name in names if name not in parameters]
    if missing:
        raise ExtractError(f"no value for {', '.join(missing)}")
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise ExtractError(f"{name} is {value}")
    for name, (low, high) in sanity_ranges(vdd).items():
        if not low <= parameters[name] <= high:
            raise ExtractError(f"{name} = {parameters[name]:.6g} lies outside {low:g} to {high:g}")
    step = parameters["trim_step0"]
    for bit in range(1, TRIM_BITS):
        ratio = parameters[f"trim_step{bit}"] / (step * 2**bit)
        if not 0.9 < ratio < 1.1:
            raise ExtractError(f"trim_step{bit} is {ratio:.3f} of 2^{bit} times trim_step0")
    if "decision_v" in names and abs(parameters["decision_v"]) > 2 * step:
        raise ExtractError(f"decision_v = {parameters['decision_v']:.6g} lies beyond two trim steps")


# RUNS
class Runner:
    def __init__(self, workdir, header, netlist, pdk_root):
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.substitutions = {
            "@HEADER@": str(Path(header).resolve()),
            "@NETLIST@": str(Path(netlist).resolve()),
            "@STDCELLS@": f"{pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
            "@ROOT@": str(ROOT),
        }
        osdi = "\n".join(f"osdi {pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}" for name in OSDI)
        (self.workdir / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\n{osdi}\n")
        self.cpu_seconds = {}

    def run(self, name, extra=None, text=None):
        text = (DECKS / f"{name}.sp").read_text() if text is None else text
        for key, value in {**self.substitutions, **(extra or {})}.items():
            text = text.replace(key, value)
        left = re.findall(r"@[A-Z0-9_]+@", text)
        if left:
            raise ExtractError(f"{name}: unfilled {', '.join(sorted(set(left)))}")
        deck = self.workdir / f"{name}.sp"
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.workdir,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.workdir / f"{name}.log").write_text(log)
        return check_log(name, log, result.returncode, self.cpu_seconds)


def compare_deck():
    title, _, body = COMPARE_DECK.read_text().partition("\n")
    body = body.replace("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice", "@STDCELLS@")
    body = body.replace("$ROOT", "@ROOT@")
    return f"{title}\n.include @HEADER@\n.include @NETLIST@\n{body}"


def check_log(name, log, returncode, cpu_seconds):
    if returncode != 0:
        raise ExtractError(f"{name}: ngspice exited with {returncode}")
    for message in FAILURES:
        if message in log:
            raise ExtractError(f"{name}: ngspice reported '{message}'")
    cpu_seconds[name] = read_figures(log, ["cpu_s"], name)["cpu_s"]
    return log


def extract(runner, vdd, decision=True):
    parameters = {}

    log = runner.run("pixel")
    parameters.update(read_figures(log, ["sn_reset_v"], "pixel"))
    table = read_table(runner.workdir / "pixel_dc.txt", ["v(col)", "i(vmeter)"])
    parameters.update(sense_node(table, read_rows(log, "sn_cap_at", 2, "pixel")))

    log = runner.run("caps")
    figures = read_figures(log, ["cap_hr_br", "cap_x_total", "cap_hs_open", "cap_hs_total", "cap_hs_br",
                                 "cap_x_out", "cap_br_total", "cap_br_hr", "cap_br_hs",
                                 "ota_gain", "ota_gbw_hz"], "caps")
    parameters.update(capacitances(figures))
    parameters["ota_gain"] = figures["ota_gain"]
    parameters["ota_gbw_hz"] = figures["ota_gbw_hz"]

    log = runner.run("trim")
    charges = read_figures(log, [f"trim_charge{bit}" for bit in range(TRIM_BITS)], "trim")
    parameters.update(trim_steps([charges[f"trim_charge{bit}"] for bit in range(TRIM_BITS)],
                                 parameters["c_f"]))

    log = runner.run("hold")
    parameters.update(hold_lines(read_rows(log, "hold_point", 4, "hold")))

    log = runner.run("offset")
    figures = read_figures(log, ["offset_v", "offset_col_v", "offset_drift_v"], "offset")
    if abs(figures["offset_drift_v"]) > SETTLED_V:
        raise ExtractError(f"offset: out still moved {figures['offset_drift_v'] * 1e6:.0f} uV over its last 100 ns")
    parameters["offset_v"] = figures["offset_v"]
    parameters["offset_col_v"] = figures["offset_col_v"]

    # The compare bench's own deck, with the corner's header and netlist: the decision offset
    # from half a step above the closed-loop zero, in quarter steps.
    names = PARAMETER_ORDER
    if decision:
        log = runner.run("decision", text=compare_deck())
        figures = read_figures(log, ["decision_offset_steps", "trim_step_out_mv"], "decision")
        parameters["decision_v"] = decision_voltage(figures["decision_offset_steps"], figures["trim_step_out_mv"])
    else:
        names = tuple(name for name in PARAMETER_ORDER if name != "decision_v")

    check(parameters, vdd, names)
    return parameters


def write_parameters(path, parameters):
    lines = [f"{name} {parameters[name]:.9g}" for name in PARAMETER_ORDER if name in parameters]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="parameter file")
    parser.add_argument("--print", action="store_true", help="also print 'name = value' lines")
    parser.add_argument("--workdir", help="deck folder (default: $SIGNOFF_DIR/extract)")
    # The compare deck's copies carry their own mismatch, so its grid means nothing in a mismatch sample.
    parser.add_argument("--no-decision", action="store_true", help="leave out decision_v")
    args = parser.parse_args(argv)

    try:
        environment = {}
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            if not os.environ.get(name):
                raise ExtractError(f"{name} is not set")
            environment[name] = os.environ[name]
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not Path(environment[name]).is_file():
                raise ExtractError(f"{name} names no file: {environment[name]}")
        vdd = to_number(environment["SIGNOFF_VDD"], "SIGNOFF_VDD")
        workdir = args.workdir or (Path(os.environ["SIGNOFF_DIR"]) / "extract" if os.environ.get("SIGNOFF_DIR") else None)
        if workdir is None:
            raise ExtractError("neither --workdir nor SIGNOFF_DIR is given")
        runner = Runner(workdir, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                        os.environ.get("PDK_ROOT", "/opt/pdk"))
        parameters = extract(runner, vdd, decision=not args.no_decision)
    except ExtractError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1

    write_parameters(args.out, parameters)
    if args.print:
        for name in PARAMETER_ORDER:
            if name in parameters:
                print(f"{name} = {parameters[name]:.9g}")
        for name, seconds in runner.cpu_seconds.items():
            print(f"cpu_{name}_s = {seconds:.2f}")
        print(f"cpu_s = {sum(runner.cpu_seconds.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
