import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "synth"))

import gates_to_spice  # noqa: E402

KIT_PORTS = {"sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"], "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}


def netlist(cell_type="sg13g2_nand2_1"):
    return {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
                  "y": {"direction": "output", "bits": [4]}},
        "netnames": {"a": {"bits": [2]}, "b": {"bits": [3]}, "y": {"bits": [4]}},
        # Yosys lists connections in its own order, not the kit's
        "cells": {"g": {"type": cell_type, "connections": {"B": [3], "A": [2], "Y": [4]}}},
    }}}


def test_pins_follow_the_kit_order():
    text = gates_to_spice.convert(netlist(), "top", KIT_PORTS)
    assert ".subckt top a b y vdd vss" in text
    assert "xg0 y a b vdd vss sg13g2_nand2_1" in text


def test_unknown_cell_fails():
    with pytest.raises(ValueError):
        gates_to_spice.convert(netlist("sg13g2_nokit_1"), "top", KIT_PORTS)


def test_kit_port_lists_are_read(tmp_path):
    spice = tmp_path / "cells.spice"
    spice.write_text("* cells\n.subckt sg13g2_inv_1 Y A VDD VSS\nM1 Y A VSS VSS n\n.ends\n")
    assert gates_to_spice.cell_ports(spice) == {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}


def with_open_pin(pin, direction):
    design = netlist("sg13g2_inv_1")
    design["modules"]["top"]["cells"]["g"]["connections"] = {"A": [2]} if pin == "Y" else {"Y": [4]}
    design["modules"]["sg13g2_inv_1"] = {"ports": {"A": {"direction": "input", "bits": [2]},
                                                   "Y": {"direction": direction, "bits": [3]}}}
    return design


def test_open_output_gets_a_net_of_its_own():
    text = gates_to_spice.convert(with_open_pin("Y", "output"), "top", KIT_PORTS)
    assert "xg0 open0_Y a vdd vss sg13g2_inv_1" in text


def test_open_input_fails():
    with pytest.raises(ValueError, match="pin A"):
        gates_to_spice.convert(with_open_pin("A", "output"), "top", KIT_PORTS)


def test_open_pin_without_a_direction_fails():
    with pytest.raises(ValueError, match="pin Y"):
        gates_to_spice.convert(with_open_pin("Y", "inout"), "top", KIT_PORTS)


def test_ports_follow_the_given_order():
    text = gates_to_spice.convert(netlist(), "top", KIT_PORTS, ["y", "b", "a"])
    assert ".subckt top y b a vdd vss" in text
    assert "xg0 y a b vdd vss sg13g2_nand2_1" in text


def test_order_missing_a_port_fails():
    with pytest.raises(ValueError, match="port order"):
        gates_to_spice.convert(netlist(), "top", KIT_PORTS, ["y", "a"])


def test_order_with_an_unknown_port_fails():
    with pytest.raises(ValueError, match="port order"):
        gates_to_spice.convert(netlist(), "top", KIT_PORTS, ["y", "a", "c"])


def bus_netlist(port):
    return {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]}, "c": port},
        "netnames": {"a": {"bits": [2]}},
        "cells": {"g1": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [3]}},
                  "g2": {"type": "sg13g2_inv_1", "connections": {"A": [3], "Y": [4]}}},
    }}}


def test_bus_bits_take_their_declared_index():
    # c[3:1]: Yosys lists c[1] first and gives the offset
    text = gates_to_spice.convert(bus_netlist({"direction": "output", "offset": 1, "bits": [3, 4]}), "top",
                                  KIT_PORTS, ["a", "c1", "c2"])
    assert ".subckt top a c1 c2 vdd vss" in text
    assert "xg0 c1 a vdd vss sg13g2_inv_1" in text and "xg1 c2 c1 vdd vss sg13g2_inv_1" in text


def test_ascending_bus_bits_count_from_the_other_end():
    # c[0:1]: the first bit that Yosys lists is c[1]
    text = gates_to_spice.convert(bus_netlist({"direction": "output", "upto": 1, "bits": [3, 4]}), "top",
                                  KIT_PORTS, ["a", "c0", "c1"])
    assert "xg0 c1 a vdd vss sg13g2_inv_1" in text and "xg1 c0 c1 vdd vss sg13g2_inv_1" in text


def test_bus_order_from_zero_fails_on_an_offset_bus():
    with pytest.raises(ValueError, match="port order"):
        gates_to_spice.convert(bus_netlist({"direction": "output", "offset": 1, "bits": [3, 4]}), "top",
                               KIT_PORTS, ["a", "c0", "c1"])
