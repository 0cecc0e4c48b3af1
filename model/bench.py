#!/usr/bin/env python3
"""The model bench: block parameters, the model on a full-scale ramp, and the same ramp on the transistors."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

STEP_OUT = 0.57e-3
LEVELS = 5
SWING = 0.3
GAINS = (1, 2, 4)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
MODEL_SOURCES = ("rtl/column_ctrl.sv", "model/column_model.sv")
CONTROLLER = ROOT / "rtl/column_ctrl.sv"

# BENCH TIMING
# At gain 1 the line period is 2.5 us, the first level change falls in the first line's reset
# 1.15 us after its edge, and the run ends 1.85 us after the last line edge.
CLOCK_NS = 100
TIMING_NS = {"trst_ns": 2050, "tline0_ns": 7550, "tline_ns": 2500}
FIRST_CHANGE_NS = 8700
TAIL_NS = 1850
INTEGRATION_NS = 1300


class BenchError(Exception):
    pass


# DECKS
def assemble(text, root):
    """Inlines the project's own includes, so that $ROOT and their relative paths resolve from any folder."""
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line.strip())
        if match and not os.path.isabs(match.group(1)) and not match.group(1).startswith("$"):
            path = Path(root) / match.group(1)
            if not path.is_file():
                raise BenchError(f"{path}: no such include")
            lines.append(f"* from {match.group(1)}")
            lines.extend(assemble(path.read_text(), root).splitlines())
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines) + "\n"


def check_gain(gain):
    if gain not in GAINS:
        raise BenchError(f"gain {gain} is not one of {', '.join(map(str, GAINS))}")


def settle_cycles(gain, rtl=CONTROLLER):
    """Cycles from the shs edge to valid at a gain, from the controller's own parameter."""
    check_gain(gain)
    found = re.findall(rf"\bSettleLastGain{gain}\s*=\s*\d+'d(\d+)\s*;", Path(rtl).read_text())
    if len(found) != 1:
        raise BenchError(f"{rtl}: {len(found)} values of SettleLastGain{gain}, not one")
    return int(found[0]) + 1


def line_timing(gain, rtl=CONTROLLER):
    """Bench timing in ns at a gain. The line period grows by the gain's extra settling cycles,
    so that the integration and the place of the level changes in each line stay those of gain 1."""
    extra = (settle_cycles(gain, rtl) - settle_cycles(1, rtl)) * CLOCK_NS
    if extra < 0:
        raise BenchError(f"gain {gain} settles in fewer cycles than gain 1")
    timing = dict(TIMING_NS, tline_ns=TIMING_NS["tline_ns"] + extra)
    return timing, FIRST_CHANGE_NS + extra


def level_source(first_change_ns, period_ns, levels=LEVELS):
    """Points of the level source in quarters of full scale, dark first, each set in a line's reset."""
    points = ["0 0", f"{first_change_ns}n 0"]
    for index in range(1, levels):
        start = first_change_ns + (index - 1) * period_ns
        share = index / (levels - 1)
        points.append(f"{start + 1}n {share:g}")
        if index < levels - 1:
            points.append(f"{start + period_ns}n {share:g}")
    return " ".join(points)


def ramp_deck(folder, gain=1):
    """The whole column on the ramp. Full scale at the pixel node is the swing over the gain."""
    timing, first_change = line_timing(gain)
    stop = timing["tline0_ns"] + (LEVELS - 1) * timing["tline_ns"] + TAIL_NS + first_change - FIRST_CHANGE_NS
    template = (ROOT / "model/decks/ramp.sp").read_text()
    text = template.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                           pdk_root=os.environ.get("PDK_ROOT", "/opt/pdk"), out=folder,
                           tline=f"{timing['tline_ns']}n", gain=gain, tintegrate=f"{INTEGRATION_NS}n",
                           levels=level_source(first_change, timing["tline_ns"]), stop=f"{stop}n")
    return assemble(text, ROOT)


def run_ngspice(deck, folder, name):
    path = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.is_file() else ""
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode} (see {log})")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise BenchError(f"{name}: {line.strip()}")
        # an operating point found only by the transient fallback leaves latches undecided
        if "transient op" in line.lower():
            raise BenchError(f"{name}: the operating point converged only by the transient fallback")
    return text


# STIMULUS AND MODEL
def current_table(waves, path):
    """Photocurrent of the transistor run, as the model's table of time and current."""
    if "@bph[i]" not in waves:
        raise BenchError("the transistor run wrote no photocurrent")
    time, current = waves["time"], waves["@bph[i]"]
    if not np.all(np.isfinite(current)):
        raise BenchError("the photocurrent holds a non-finite value")
    with open(path, "w") as stream:
        for t, i in zip(time, current):
            stream.write(f"{t:.12e} {i:.9e}\n")


def extract_parameters(folder, vdd):
    """Block parameters of the corner into folder/params.txt, with the supply and reference."""
    params = Path(folder) / "params.txt"
    extract = subprocess.run([sys.executable, str(ROOT / "model/extract.py"), "--out", str(params)],
                             cwd=ROOT, capture_output=True, text=True)
    (Path(folder) / "extract.log").write_text(extract.stdout + extract.stderr)
    if extract.returncode != 0:
        raise BenchError(f"parameter extraction failed: {(extract.stderr or extract.stdout).strip()}")
    complete_parameters(params, vdd)
    return params


def complete_parameters(path, vdd):
    """The supply and reference come from the corner and the bench, not from a block run."""
    text = Path(path).read_text()
    names = {line.split()[0] for line in text.splitlines() if line.strip()}
    extra = ""
    if "vdd" not in names:
        extra += f"vdd {vdd}\n"
    if "vref" not in names:
        extra += "vref 0.4\n"
    if extra:
        Path(path).write_text(text.rstrip("\n") + "\n" + extra)


def read_parameters(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            value = float(fields[1])
        except ValueError:
            raise BenchError(f"{path}:{number}: unparsed line") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}:{number}: {fields[0]} is not finite")
        values[fields[0]] = value
    return values


def compile_model(vvp, testbench):
    """The model with the controller's RTL and one of the model's testbenches."""
    sources = [str(ROOT / path) for path in (*MODEL_SOURCES, testbench)]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *sources], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog: {build.stderr.strip() or build.stdout.strip()}")


def run_model(folder, params, current, stop_ns, gain=1):
    timing, _ = line_timing(gain)
    vvp = Path(folder) / "model.vvp"
    compile_model(vvp, "model/ramp_tb.sv")
    waves = Path(folder) / "model_waves.txt"
    args = [f"+params={params}", f"+current={current}", f"+waves={waves}", f"+stop_ns={stop_ns}", f"+gain={gain}"]
    args += [f"+{name}={value}" for name, value in timing.items()]
    result = subprocess.run(["vvp", "-n", str(vvp), *args], capture_output=True, text=True)
    (Path(folder) / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        output = (result.stdout + result.stderr).strip().splitlines()
        # Icarus follows the $fatal message with a line of time and scope
        fatal = [line.strip() for line in output if "FATAL" in line]
        raise BenchError(f"model run failed: {(fatal or output or ['no output'])[-1]}")
    return waves


# FULL SCALE
# Full scale puts sn 0.30 V below its reset sample at the signal sample, as in the decks. The
# sense node leaves reset 0.3 us before the reset sample ends and integrates 1.3 us more.
def sense_node_drop(params, current, before=0.3e-6, during=1.3e-6, step=1e-9):
    vdd = params["vdd"]
    level = params["sn_reset_v"]
    reset_sample = None
    for index in range(int(round((before + during) / step))):
        if index == int(round(before / step)):
            reset_sample = level
        u = level - vdd
        capacitance = params["sn_cap0"] + params["sn_cap1"] * u + params["sn_cap2"] * u * u
        leakage = params["sn_leak0"] + params["sn_leak1"] * u
        level -= (current + leakage) / capacitance * step
    return reset_sample - level


def full_scale_current(params, swing=SWING):
    low, high = 0.0, 1e-6
    if sense_node_drop(params, high) < swing:
        raise BenchError("no photocurrent up to 1 uA gives full scale")
    for _ in range(40):
        middle = (low + high) / 2
        if sense_node_drop(params, middle) < swing:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def level_table(full_scale, levels, path, first_change=8.7e-6, period=2.5e-6):
    """One level a line, dark first, switched during each line's reset as in the decks."""
    with open(path, "w") as stream:
        stream.write(f"0 0\n{first_change:.9e} 0\n")
        for index in range(1, levels):
            start = first_change + (index - 1) * period
            current = full_scale * index / (levels - 1)
            stream.write(f"{start + 1e-9:.9e} {current:.9e}\n{start + period:.9e} {current:.9e}\n")
    return first_change + (levels - 1) * period


# COMPARISON
def worst_difference(reference, model):
    """Largest |out_model - out_reference| over lines paired in order, and its line."""
    if len(reference) != len(model):
        raise BenchError(f"{len(reference)} transistor lines but {len(model)} model lines")
    if not reference:
        raise BenchError("no line to compare")
    errors = [abs(b.output_difference - a.output_difference) for a, b in zip(reference, model)]
    worst = int(np.argmax(errors))
    return errors[worst], worst


def ramp_lines(waves, vdd, levels=LEVELS):
    _, ready = measure.calibration_window(waves, vdd)
    lines = measure.read_lines(waves, vdd, after=ready)
    if len(lines) != levels:
        raise BenchError(f"the ramp needs {levels} lines, {len(lines)} read")
    return lines


def figures(folder, vdd, gain=1):
    transistor = measure.read_waves(Path(folder) / "waves.txt", measure.REQUIRED["cal"])
    model = measure.read_waves(Path(folder) / "model_waves.txt", measure.REQUIRED["cal"])
    reference_lines, model_lines = ramp_lines(transistor, vdd), ramp_lines(model, vdd)
    error, line = worst_difference(reference_lines, model_lines)
    # the trim acts in charge on x, so its step at out grows with the gain
    model_cal = measure.figures_cal(model, vdd, STEP_OUT * gain)
    transistor_cal = measure.figures_cal(transistor, vdd, STEP_OUT * gain)
    pixel = [record.pixel_difference for record in model_lines]
    output = [record.output_difference for record in model_lines]
    return {
        "err_mv": error * 1e3,
        "err_line": line,
        "gain": model_cal["gain"],
        "gain_transistor": transistor_cal["gain"],
        "offset_mv": model_cal["offset_mv"],
        "offset_transistor_mv": transistor_cal["offset_mv"],
        "code": model_cal["code"],
        "code_transistor": transistor_cal["code"],
        "inl_pct": measure.integral_nonlinearity(pixel, output),
    }


def model_calibration(folder, params, vdd, gain=1):
    """The model alone: calibration, then a dark and a full-scale line, on the block parameters."""
    full_scale = full_scale_current(read_parameters(params), SWING / gain)
    timing, first_change = line_timing(gain)
    end = level_table(full_scale, 2, Path(folder) / "current.txt", first_change * 1e-9, timing["tline_ns"] * 1e-9)
    waves = run_model(folder, params, Path(folder) / "current.txt", (end + 1.2e-6) * 1e9, gain)
    result = measure.figures_cal(measure.read_waves(waves, measure.REQUIRED["cal"]), vdd, STEP_OUT * gain)
    return {name: result[name] for name in ("offset_mv", "residual_steps", "code", "cal_cycles", "gain")}


def suffixed(name, gain):
    """A figure's name for a further gain: err_mv becomes err_gain4_mv, gain becomes gain_gain4."""
    for unit in ("_mv", "_pct"):
        if name.endswith(unit):
            return f"{name[:-len(unit)]}_gain{gain}{unit}"
    return f"{name}_gain{gain}"


def ramp(folder, params, vdd, gain):
    """The transistors and the model on the ramp at one gain, in folder."""
    run_ngspice(ramp_deck(folder, gain), folder, "ramp")
    waves = measure.read_waves(Path(folder) / "waves.txt", measure.REQUIRED["cal"])
    current_table(waves, Path(folder) / "current.txt")
    run_model(folder, params, Path(folder) / "current.txt", float(waves["time"][-1]) * 1e9, gain)
    return figures(folder, vdd, gain)


def ramps(folder, params, vdd, gains, run=ramp):
    """One ramp a gain on the same parameters. The first gain's figures keep their names; each
    further gain's are suffixed, with its transistor gain against the first scaled by the gains."""
    if not gains or len(set(gains)) != len(gains):
        raise BenchError(f"gains {gains} are not distinct")
    result = {}
    for gain in gains:
        where = Path(folder) if gain == gains[0] else Path(folder) / f"gain{gain}"
        where.mkdir(exist_ok=True)
        found = run(where, params, vdd, gain)
        if gain == gains[0]:
            result.update(found)
            continue
        result.update({suffixed(name, gain): value for name, value in found.items()})
        ratio = found["gain_transistor"] / result["gain_transistor"] * gains[0] / gain
        result[f"gain_error_gain{gain}_pct"] = (ratio - 1) * 100
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--calibration", action="store_true",
                        help="the model's own calibration alone, without the transistor ramp")
    parser.add_argument("--gain", type=int, choices=GAINS, action="append",
                        help="column gain of a ramp (default 1); given again, one more ramp on the same "
                             "parameters, whose figures are suffixed _gain<N>")
    args = parser.parse_args(argv)
    gains = args.gain or [1]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        if args.calibration and len(gains) != 1:
            raise BenchError("the model's own calibration takes one gain")
        params = extract_parameters(folder, vdd)
        if args.calibration:
            return report(model_calibration(folder, params, vdd, gains[0]))
        result = ramps(folder, params, vdd, gains)
    except KeyError as error:
        print(f"model: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except (BenchError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return report(result)


def report(result):
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = usage.ru_utime + usage.ru_stime
    measure.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
