import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GATES = ROOT / "build/logic/column_ctrl.gates.json"


def loads_of(module, bits):
    """Cells with an input pin on any of bits, as (name, cell) pairs."""
    found = []
    for name, cell in module["cells"].items():
        directions = cell.get("port_directions", {})
        for pin, connected in cell["connections"].items():
            if directions.get(pin, "input") == "input" and bits & set(connected):
                found.append((name, cell))
                break
    return found


def cmp_loads(netlist, top="column_ctrl"):
    """Cell types that cmp reaches first, looking through single inverters and buffers."""
    module = netlist["modules"][top]
    if "cmp" not in module["ports"]:
        raise ValueError("no cmp port")
    loads = loads_of(module, set(module["ports"]["cmp"]["bits"]))
    while len(loads) == 1 and loads[0][1]["type"].startswith(("sg13g2_inv_", "sg13g2_buf_")):
        cell = loads[0][1]
        output = {bit for pin, bits in cell["connections"].items()
                  if cell.get("port_directions", {}).get(pin) == "output" for bit in bits}
        loads = loads_of(module, output)
    return [cell["type"] for _, cell in loads]


def netlist(*loads):
    """cmp on bit 2 into a chain of cells, each driving the next on a new bit."""
    cells = {f"c{index}": {"type": kind, "port_directions": {"A": "input", "Y": "output"},
                           "connections": {"A": [2 + index], "Y": [3 + index]}}
             for index, kind in enumerate(loads)}
    return {"modules": {"column_ctrl": {"ports": {"cmp": {"direction": "input", "bits": [2]}}, "cells": cells}}}


def test_flop_behind_an_inverter_is_found():
    assert cmp_loads(netlist("sg13g2_inv_1", "sg13g2_dfrbp_1")) == ["sg13g2_dfrbp_1"]


def test_fanout_is_listed():
    module = netlist("sg13g2_dfrbp_1")
    module["modules"]["column_ctrl"]["cells"]["c1"] = {
        "type": "sg13g2_nand2_1", "port_directions": {"A": "input", "Y": "output"},
        "connections": {"A": [2], "Y": [9]}}
    assert sorted(cmp_loads(module)) == ["sg13g2_dfrbp_1", "sg13g2_nand2_1"]


def test_missing_port_fails():
    with pytest.raises(ValueError):
        cmp_loads({"modules": {"column_ctrl": {"ports": {}, "cells": {}}}})


def test_synthesised_cmp_enters_one_flop():
    # an unresolved cmp must reach the search through exactly one flip-flop
    loads = cmp_loads(json.loads(GATES.read_text()))
    assert len(loads) == 1 and loads[0].startswith("sg13g2_df"), loads
