import pytest

from reed_sentry import sar_cells

KIT = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_tiehi": ["L_HI", "VDD", "VSS"],
       "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]}


def netlist(code0=11, tcode0=16):
    """trim_sar with TCODE0 from a flop whose D is tied high and CODE0 from an inverter of TRIM0."""
    ports = {"tclk": [2], "tm": [3], "pd": [4], "sw_ready": [21], "trim": [5, 6, 7, 8, 9], "bod33": [10],
             "code": [code0, 12, 13, 14, 15], "tcode": [tcode0, 17, 18, 19, 20], "search": [22]}
    cells = {
        "$abc$1": {"type": "sg13g2_inv_1", "connections": {"A": [5], "Y": [11]}},
        "$tie$2": {"type": "sg13g2_tiehi", "connections": {"L_HI": [30]}},
        "$dff$3": {"type": "sg13g2_dfrbpq_1", "connections": {"CLK": [2], "D": [30], "RESET_B": [3], "Q": [16]}},
    }
    netnames = {"done": {"hide_name": 0, "bits": [16]}, "sync": {"hide_name": 0, "bits": [30, 31]}}
    return {"modules": {"trim_sar": {"ports": {name: {"bits": bits} for name, bits in ports.items()},
                                     "cells": cells, "netnames": netnames}}}


def test_cells_take_the_kit_port_order():
    lines = sar_cells.subcircuit(netlist(), KIT).splitlines()
    assert lines[0].startswith("* Generated")
    assert lines[1].split()[:5] == [".subckt", "trim_sar_cells", "DVDD12", "VSS", "TCLK"]
    assert lines[1].split()[-1] == "BOD33"
    assert lines[2].split()[:2] == ["+", "CODE4"]
    assert lines[2].split()[-2:] == ["TCODE0", "SEARCH"]
    assert lines[3] == "x0 CODE0 TRIM0 DVDD12 VSS sg13g2_inv_1"
    assert lines[4] == "x1 sync_0 DVDD12 VSS sg13g2_tiehi"
    assert lines[5] == "x2 TCODE0 TCLK sync_0 TM DVDD12 VSS sg13g2_dfrbpq_1"
    assert lines[-1] == ".ends"


def test_a_port_on_a_constant_fails():
    with pytest.raises(SystemExit, match="CODE0"):
        sar_cells.subcircuit(netlist(code0="0"), KIT)


def test_two_ports_on_one_net_fail():
    with pytest.raises(SystemExit, match="one net"):
        sar_cells.subcircuit(netlist(tcode0=11), KIT)


def test_a_cell_outside_the_kit_fails():
    kit = {name: pins for name, pins in KIT.items() if name != "sg13g2_tiehi"}
    with pytest.raises(SystemExit, match="sg13g2_tiehi"):
        sar_cells.subcircuit(netlist(), kit)


def test_a_netlist_without_search_fails():
    without = netlist()
    del without["modules"]["trim_sar"]["ports"]["search"]
    with pytest.raises(SystemExit, match="no port search"):
        sar_cells.subcircuit(without, KIT)
