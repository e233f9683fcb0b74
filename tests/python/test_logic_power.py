import numpy as np
import pytest

from ullage.logic_netlist import NetlistError, spice, subcircuit_pins
from ullage.logic_power import PowerError, average_power_uw, corner_header, read_figure

TIME = np.linspace(0.0, 10e-9, 1001)
CELLS = """
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
"""


# power
def test_known_constant_current():
    current = np.full_like(TIME, 0.5e-3)
    assert average_power_uw(TIME, current, 1.2, 2e-9, 6e-9) == pytest.approx(600.0, rel=1e-6)


def test_known_square_current_averages_to_half():
    current = np.where((TIME % 2e-9) < 1e-9, 1e-3, 0.0)
    assert average_power_uw(TIME, current, 1.2, 2e-9, 8e-9) == pytest.approx(600.0, rel=0.02)


def test_window_outside_the_run_fails():
    with pytest.raises(PowerError):
        average_power_uw(TIME, np.zeros_like(TIME), 1.2, 8e-9, 12e-9)
    with pytest.raises(PowerError):
        average_power_uw(TIME, np.zeros_like(TIME), 1.2, 6e-9, 6e-9)


def test_figure_read_once():
    assert read_figure("a = 1\nanalog_power_uw = 912.5\n", "analog_power_uw") == 912.5
    with pytest.raises(PowerError):
        read_figure("a = 1\n", "analog_power_uw")
    with pytest.raises(PowerError):
        read_figure("analog_power_uw = 1\nanalog_power_uw = 2\n", "analog_power_uw")
    with pytest.raises(PowerError):
        read_figure("analog_power_uw = nothing\n", "analog_power_uw")


def test_corner_header_stops_at_the_cells(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.lib models.lib mos_tt\n.param vdd=1.2\n.include cells.spice\nxdut a b c\n")
    assert corner_header(deck) == "* run at tt\n.lib models.lib mos_tt\n.param vdd=1.2"
    deck.write_text("* run at tt\n.param vdd=1.2\nxdut a b c\n")
    with pytest.raises(PowerError):
        corner_header(deck)
    with pytest.raises(PowerError):
        corner_header(tmp_path / "missing.sp")


# netlist
def netlist(cells, ports=None):
    ports = ports or {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}}
    return {"modules": {"top": {"ports": ports, "cells": cells,
                                "netnames": {"a": {"bits": [2]}, "y": {"bits": [3]},
                                             "$auto$1": {"bits": [4], "hide_name": 1}}}}}


def test_cell_pins_follow_the_cell_netlist():
    design = netlist({"$g1": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": [4], "Y": [3]}},
                      "$g2": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [4]}}})
    text = spice(design, subcircuit_pins(CELLS), top="top")
    assert ".subckt top a y vdd vss" in text
    assert "x1 y a n4 vdd vss sg13g2_nand2_1" in text
    assert "x2 n4 a vdd vss sg13g2_inv_1" in text


def test_unknown_cell_or_open_pin_fails():
    with pytest.raises(NetlistError):
        spice(netlist({"$g": {"type": "sg13g2_xor9_1", "connections": {"A": [2], "Y": [3]}}}), subcircuit_pins(CELLS), top="top")
    with pytest.raises(NetlistError):
        spice(netlist({"$g": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "Y": [3]}}}), subcircuit_pins(CELLS), top="top")
    with pytest.raises(NetlistError):
        spice(netlist({"$g": {"type": "sg13g2_inv_1", "connections": {"A": ["1"], "Y": [3]}}}), subcircuit_pins(CELLS), top="top")
    with pytest.raises(NetlistError):
        spice({"modules": {}}, subcircuit_pins(CELLS), top="top")
