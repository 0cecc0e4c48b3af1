import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "spice"))

import trim_array  # noqa: E402


def test_trim_array_matches_its_generator():
    assert (ROOT / "spice/trim_array.sp").read_text() == trim_array.netlist()


def test_trim_array_is_binary():
    text = trim_array.netlist()
    for bit in range(8):
        assert text.count(f" x plate{bit} cap_cmim") == 2 ** bit
