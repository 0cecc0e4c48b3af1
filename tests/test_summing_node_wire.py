import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))

import summing_node_wire as wire_load  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# Round numbers, so that 0.02 x 50 aF/um2 x 1 um puts half of the fringe within the shield gap.
# The max-corner section must not be read.
EXTRACT = """extract
 sidehalo 8
variants ()
 defaultsidewall    allm3 metal3 40 0
 defaultoverlap     allm3 metal3 allm1 metal1 50
 defaultsideoverlap allm3 metal3 allm1 metal1 30
variants (hrhc),(lrhc)
 defaultsidewall    allm3 metal3 999 0
"""


def small_kit(root, extract=EXTRACT):
    files = {wire_load.EXTRACT: extract, wire_load.CAP_CORNERS: "", wire_load.CAP_MODEL: "",
             wire_load.CMIM_PCELL: "", **{name: "" for name in wire_load.RULE_TABLES}}
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return wire_load.Kit(root)


def test_shielded_line_per_um(tmp_path):
    kit = small_kit(tmp_path)
    # 0.3 um x 50, two fringes of 30 half spread, two sidewalls of 40 at 1 um
    assert wire_load.wire(kit, "Metal3", 0.3, "Metal1", gap=1.0) == pytest.approx(15 + 30 + 80)
    assert wire_load.route(kit, 100.0) == pytest.approx(100.0 * wire_load.route_per_um(kit) / 1000)


def test_route_doubles_with_length(tmp_path):
    kit = small_kit(tmp_path)
    assert wire_load.route(kit, 220.0) == pytest.approx(2 * wire_load.route(kit, 110.0))


def test_missing_kit_fails(tmp_path, capsys):
    assert wire_load.main(["--pdk", str(tmp_path / "nokit")]) != 0
    assert "no kit at" in capsys.readouterr().err


def test_missing_kit_file_fails(tmp_path, capsys):
    small_kit(tmp_path)
    (tmp_path / wire_load.CAP_MODEL).unlink()
    assert wire_load.main(["--pdk", str(tmp_path)]) != 0
    assert "capacitors_mod.lib" in capsys.readouterr().err


def test_missing_table_fails(tmp_path):
    with pytest.raises(wire_load.KitError, match="variants"):
        small_kit(tmp_path, EXTRACT.replace("variants ()", "variants (lvs)"))
    kit = small_kit(tmp_path)
    with pytest.raises(wire_load.KitError, match="defaultsideoverlap from TopMetal1"):
        kit.fringe("TopMetal1", "Metal5", 0, 1.0)
    with pytest.raises(wire_load.KitError, match="MIM.c"):
        wire_load.trim_array(kit)


def test_installed_kit_total_is_its_parts():
    assert KIT.is_dir(), f"no kit at {KIT}"
    figures = wire_load.estimate(wire_load.Kit(KIT))
    parts = [value for name, value in figures.items() if name.startswith("x_") and name != "x_total_ff"]
    assert figures["x_total_ff"] == pytest.approx(sum(parts))
    assert all(value > 0 for value in parts)
