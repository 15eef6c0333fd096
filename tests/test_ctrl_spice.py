# ----------------------------------------------------------------------
# test_ctrl_spice.py    Known answers for the controller's SPICE converter
# ----------------------------------------------------------------------

import copy
import json
import os
import subprocess
import sys

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "sim", "power", "ctrl_spice.py")

KIT = """* kit cells
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""

# A flop whose output feeds an inverter; the inverter drives the flop's D.
DESIGN = {"modules": {"toggle": {
    "attributes": {"top": "00000000000000000000000000000001"},
    "ports": {"clk":   {"direction": "input",  "bits": [2]},
              "rst_n": {"direction": "input",  "bits": [3]},
              "q":     {"direction": "output", "bits": [4]}},
    "cells": {"flop": {"type": "sg13g2_dfrbpq_1",
                       "connections": {"CLK": [2], "D": [5], "RESET_B": [3], "Q": [4]}},
              "invert": {"type": "sg13g2_inv_1",
                         "connections": {"A": [4], "Y": [5]}}},
    "netnames": {"next": {"hide_name": 0, "bits": [5]}}}}}


def convert(tmp_path, design):
    (tmp_path / "design.json").write_text(json.dumps(design))
    (tmp_path / "kit.spice").write_text(KIT)
    return subprocess.run([sys.executable, SCRIPT, str(tmp_path / "design.json"),
                           str(tmp_path / "kit.spice")], capture_output=True, text=True)


def changed(change):
    design = copy.deepcopy(DESIGN)
    change(design["modules"]["toggle"])
    return design


def test_pins_in_kit_order(tmp_path):
    result = convert(tmp_path, DESIGN)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert ".subckt toggle clk rst_n q vddd vssd" in lines
    assert "X0 q clk next rst_n vddd vssd sg13g2_dfrbpq_1" in lines
    assert "X1 next q vddd vssd sg13g2_inv_1" in lines
    assert ".ends toggle" in lines


def test_constant_takes_a_supply(tmp_path):
    design = changed(lambda top: top["cells"]["flop"]["connections"].update(RESET_B=["1"]))
    result = convert(tmp_path, design)
    assert result.returncode == 0, result.stderr
    assert "X0 q clk next vddd vddd vssd sg13g2_dfrbpq_1" in result.stdout.splitlines()


def drop_reset(top):
    del top["cells"]["flop"]["connections"]["RESET_B"]


def rename_pin(top):
    connections = top["cells"]["invert"]["connections"]
    connections["B"] = connections.pop("A")


def unknown_cell(top):
    top["cells"]["invert"]["type"] = "sg13g2_inv_8"


def undefined_bit(top):
    top["cells"]["flop"]["connections"]["D"] = ["x"]


def wide_pin(top):
    top["cells"]["invert"]["connections"]["A"] = [4, 5]


def constant_port(top):
    top["ports"]["q"]["bits"] = ["0"]


def loose_port(top):
    top["ports"]["spare"] = {"direction": "output", "bits": [9]}


@pytest.mark.parametrize("change, message", [
    (drop_reset,    "flop (sg13g2_dfrbpq_1) connects"),
    (rename_pin,    "invert (sg13g2_inv_1) connects"),
    (unknown_cell,  "sg13g2_inv_8 is not a kit cell"),
    (undefined_bit, "constant 'x'"),
    (wide_pin,      "pin A has 2 bits"),
    (constant_port, "port bit q is the constant"),
    (loose_port,    "output spare reaches no cell"),
])
def test_broken_netlist_fails(tmp_path, change, message):
    result = convert(tmp_path, changed(change))
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
