import importlib.util
import json
import pathlib

import pytest

spec = importlib.util.spec_from_file_location(
    "xspice_netlist", pathlib.Path(__file__).parent.parent / "rtl" / "xspice_netlist.py")
xspice_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(xspice_netlist)


def module(cells):
    return {"modules": {"top": {
        "ports": {
            "clk": {"direction": "input", "bits": [2]},
            "rst_n": {"direction": "input", "bits": [3]},
            "a": {"direction": "input", "bits": [4]},
            "q": {"direction": "output", "bits": [6, 7]},
        },
        "cells": cells,
    }}}


def test_gate_and_falling_edge_flop_that_resets_to_one():
    text = xspice_netlist.convert(module({
        "g": {"type": "$_AND_", "connections": {"A": [4], "B": ["1"], "Y": [5]}},
        "f": {"type": "$_DFF_NN1_", "connections": {"C": [2], "D": [5], "R": [3], "Q": [6]}},
        "h": {"type": "$_DFF_PN0_", "connections": {"C": [2], "D": [5], "R": [3], "Q": [7]}},
    }), "top", "seq", "1e-9")
    lines = text.splitlines()
    assert lines[0] == ".subckt seq clk rst_n a q_0 q_1"
    assert "a_in_clk clk n2 buffer" in lines
    assert "a_out_q_1 n7 q_1 buffer" in lines
    # cells are numbered in name order: f, g, h
    assert "a1 [n4 one] n5 d_and" in lines
    # falling edge: inverted clock; resets to one: the reset drives set
    assert "a0 n5 n2_inv n3_inv zero n6 n0_nq flop" in lines
    # rising edge: the clock as it is; resets to zero: the reset drives reset
    assert "a2 n5 n2 zero n3_inv n7 n2_nq flop" in lines
    assert "a_inv_n2_inv n2 n2_inv d_inverter" in lines
    assert "a_inv_n3_inv n3 n3_inv d_inverter" in lines
    assert any(line.startswith(".model flop d_dff(clk_delay=1e-9 ") for line in lines)
    assert lines[-1] == ".ends seq"


def test_unmapped_cell_fails():
    with pytest.raises(xspice_netlist.NetlistError):
        xspice_netlist.convert(module({"m": {"type": "$_MUX_", "connections": {}}}), "top", "seq", "1e-9")


def test_wide_pin_fails():
    with pytest.raises(xspice_netlist.NetlistError):
        xspice_netlist.convert(module({"g": {"type": "$_NOT_", "connections": {"A": [4, 5], "Y": [6]}}}),
                               "top", "seq", "1e-9")


def test_missing_module_fails():
    with pytest.raises(xspice_netlist.NetlistError):
        xspice_netlist.convert({"modules": {}}, "top", "seq", "1e-9")


def test_garbled_file_fails(tmp_path):
    source = tmp_path / "net.json"
    source.write_text(json.dumps(module({}))[:-7])
    status = xspice_netlist.main(["xspice_netlist.py", str(source), "top", "seq", str(tmp_path / "out.sp")])
    assert status == 1
    assert not (tmp_path / "out.sp").exists()
