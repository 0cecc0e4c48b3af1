import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KNOWN = ROOT / "tests" / "cases" / "loop_known.sp"
BENCH = ROOT / "benches" / "loop.sp"
FIGURES = ("pm_az_deg", "pm_xfer_deg", "pm_xfer2_deg", "pm_xfer4_deg", "pm_deg", "ugf_az_mhz", "ugf_xfer_mhz",
           "ugf_xfer2_mhz", "ugf_xfer4_mhz", "loop_gain_db")

# KNOWN LOOPS
# Values as in the deck: T(0) = gm1 r1 gm2 r2 / 2, the halving coming from the 10k/10k divider.
GM1, R1, GM2 = 1e-3, 100e3, 1e-3
LOOPS = {
    "az": {"r2": 40e3, "f1": 1e3, "f2": 2.5e6},
    "xfer": {"r2": 6e3, "f1": 10e3, "f2": 5e6},
    "xfer2": {"r2": 6e3, "f1": 10e3, "f2": 20e6},
    "xfer4": {"r2": 6e3, "f1": 10e3, "f2": 40e6},
}
GAIN_AT_HZ = 1e3


def analytic(r2, f1, f2):
    """Unity-gain frequency, phase margin and gain at 1 kHz (dB) of T0/((1+jf/f1)(1+jf/f2))."""
    t0 = GM1 * R1 * GM2 * r2 / 2
    a = 1 / (f1 * f2) ** 2
    b = 1 / f1**2 + 1 / f2**2
    c = 1 - t0**2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm = 180 - math.degrees(math.atan(ugf / f1)) - math.degrees(math.atan(ugf / f2))
    gain = 20 * math.log10(t0 / abs(complex(1, GAIN_AT_HZ / f1) * complex(1, GAIN_AT_HZ / f2)))
    return ugf, pm, gain


def run_deck(text, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the path"
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return result.stdout


def figures(output, names=FIGURES):
    """The named 'name = value' figures of a deck's output; a missing or garbled one is an error."""
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*([a-z_0-9]+) = (\S+)\s*", line)
        if match:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise ValueError(f"figure {name} missing from the output")
        value = float(found[name])
        if not math.isfinite(value):
            raise ValueError(f"figure {name} is not finite")
        values[name] = value
    return values


def shared_block(path):
    """Lines from the DOUBLE INJECTION label to the end of the loop-gain code."""
    lines = path.read_text().splitlines()
    start = lines.index("* DOUBLE INJECTION")
    block = []
    for line in lines[start:]:
        if line.startswith(".endc") or line.startswith("shell") or line == "* CPU TIME":
            break
        block.append(line)
    while block and not block[-1].strip():
        block.pop()
    return block


def swapped(text):
    """The deck with the parameters of its two loops exchanged."""
    az = re.search(r"^\.param r2_az=.*$", text, re.M).group(0)
    xfer = re.search(r"^\.param r2_xfer=.*$", text, re.M).group(0)
    text = text.replace(az, "@AZ@").replace(xfer, az.replace("_az", "_xfer"))
    return text.replace("@AZ@", xfer.replace("_xfer", "_az"))


# TESTS
def test_known_loops(tmp_path):
    values = figures(run_deck(KNOWN.read_text(), tmp_path))
    for name, loop in LOOPS.items():
        ugf, pm, _ = analytic(**loop)
        assert values[f"pm_{name}_deg"] == pytest.approx(pm, abs=1.0)
        assert values[f"ugf_{name}_mhz"] == pytest.approx(ugf / 1e6, rel=0.02)
    _, _, gain = analytic(**LOOPS["xfer"])
    assert values["loop_gain_db"] == pytest.approx(gain, abs=0.5)
    assert values["pm_deg"] == min(values[f"pm_{name}_deg"] for name in LOOPS)


def test_worst_in_both_orders(tmp_path):
    straight = figures(run_deck(KNOWN.read_text(), tmp_path))
    reverse = figures(run_deck(swapped(KNOWN.read_text()), tmp_path))
    assert straight["pm_az_deg"] < straight["pm_xfer_deg"]
    assert reverse["pm_xfer_deg"] < reverse["pm_az_deg"]
    assert straight["pm_deg"] == pytest.approx(straight["pm_az_deg"])
    assert reverse["pm_deg"] == pytest.approx(reverse["pm_xfer_deg"])
    assert reverse["pm_xfer_deg"] == pytest.approx(straight["pm_az_deg"], abs=0.01)


def test_worst_of_the_gain_four_loop(tmp_path):
    text = KNOWN.read_text().replace(".param r2_xfer4=6k f1_xfer4=10k f2_xfer4=40meg", ".param r2_xfer4=40k f1_xfer4=1k f2_xfer4=1meg")
    values = figures(run_deck(text, tmp_path))
    assert values["pm_xfer4_deg"] < values["pm_az_deg"]
    assert values["pm_deg"] == pytest.approx(values["pm_xfer4_deg"])


def test_loop_without_crossing_prints_nothing(tmp_path):
    text = KNOWN.read_text().replace(".param gm1=1m ", ".param gm1=1u ")
    output = run_deck(text, tmp_path)
    with pytest.raises(ValueError, match="missing"):
        figures(output)


def test_missing_or_garbled_figure_fails(tmp_path):
    output = run_deck(KNOWN.read_text(), tmp_path)
    without = "\n".join(line for line in output.splitlines() if not line.startswith("pm_deg ="))
    with pytest.raises(ValueError, match="pm_deg"):
        figures(without)
    with pytest.raises(ValueError):
        figures(output.replace("loop_gain_db = ", "loop_gain_db = nan"))
    with pytest.raises(ValueError):
        figures("")


def test_bench_uses_the_same_formula():
    known = shared_block(KNOWN)
    assert any(line.strip() == "let tloop = (tv*ti - 1)/(tv + ti + 2)" for line in known)
    assert shared_block(BENCH) == known
