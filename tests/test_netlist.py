import re
from pathlib import Path

import pytest

from polar.run import kit
from polar.run.netlist import NetlistError, read_subcircuit, view_folder

CASES = Path(__file__).parent / "cases" / "netlist"
CELLS = CASES / "cells.spice"


# READER

def test_read_small_inverter(tmp_path):
    subcircuit = read_subcircuit(CELLS, "small_inv")
    assert subcircuit.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert subcircuit.signals == ["A", "Y"]
    assert [line.split()[0] for line in subcircuit.lines] == ["X0", "X1"]

    copy = tmp_path / "copy.spice"
    copy.write_text(subcircuit.text())
    assert read_subcircuit(copy, "small_inv").lines == subcircuit.lines


@pytest.mark.parametrize("path, cell, message", [
    (CASES / "absent.spice", "small_inv", "netlist not found"),
    (CELLS, "small", "no .subckt small"),
    (CASES / "no_ends.spice", "small_inv", "has no .ends"),
    (CELLS, "garbled_line", "line .* is not a device: X1 Y"),
    (CELLS, "passive_only", "has no transistors"),
])
def test_read_refuses_bad_netlist(path, cell, message):
    with pytest.raises(NetlistError, match=f"^{re.escape(str(path))}: .*{message}"):
        read_subcircuit(path, cell)


def test_read_refuses_header_without_ports():
    with pytest.raises(NetlistError, match="has no ports"):
        read_subcircuit(CASES / "no_ports.spice", "no_ports")


def test_read_continued_port_list():
    assert read_subcircuit(CASES / "continued_ports.spice", "continued_inv").signals == ["A", "Y"]


def test_read_kit_sdfbbp_1():
    subcircuit = read_subcircuit(kit.spice_path(kit.KIT), "sky130_fd_sc_hd__sdfbbp_1")
    assert subcircuit.ports[-2:] == ["Q", "Q_N"]


# VIEWS

def test_view_folder(tmp_path):
    assert view_folder("plain", tmp_path) == tmp_path / "netlist" / "plain"
    with pytest.raises(NetlistError, match="unknown netlist view 'layout'"):
        view_folder("layout", tmp_path)
