import json

import pytest

from abelift import gatelevel
from abelift.gatelevel import NetlistError, read_cells, subcircuit

LIBRARY = """* cells
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB
+ VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
"""


def design(cells, ports=None):
    ports = ports or {"in": {"direction": "input", "bits": [2, 3]}, "out": {"direction": "output", "bits": [4]}}
    return {"modules": {"top": {"ports": ports, "cells": cells}}}


def inverter(a, y):
    return {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [a], "Y": [y]}}


@pytest.fixture
def cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(LIBRARY)
    return read_cells(path)


def test_library_ports_follow_continuation_lines(cells):
    assert cells["sky130_fd_sc_hd__dfrtp_1"][0] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert cells["sky130_fd_sc_hd__inv_1"][1].splitlines()[-1] == ".ends"


def test_pins_go_in_library_order_with_supplies_and_bits_most_significant_first(cells):
    flop = {"type": "sky130_fd_sc_hd__dfrtp_1", "connections": {"Q": [4], "RESET_B": ["1"], "D": [7], "CLK": [2]}}
    text, used = subcircuit(design({"b": flop, "a": inverter(3, 7)}), "top", {"in": ["en", "clk"], "out": ["q"]},
                            cells, "logic", "vin", "vss")
    lines = text.splitlines()
    assert lines[0] == ".subckt logic vin vss en clk q"
    assert lines[1] == "x1 en vss vss vin vin n7 sky130_fd_sc_hd__inv_1"
    assert lines[2] == "x2 clk n7 vin vss vss vin vin q sky130_fd_sc_hd__dfrtp_1"
    assert lines[-1] == ".ends logic"
    assert used == ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_1"]


@pytest.mark.parametrize("cell, names", [
    ({"type": "sky130_fd_sc_hd__nand9_1", "connections": {}}, {"in": ["a", "b"], "out": ["y"]}),
    ({"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2]}}, {"in": ["a", "b"], "out": ["y"]}),
    ({"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2], "Y": [4], "Z": [5]}}, {"in": ["a", "b"], "out": ["y"]}),
    ({"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": ["x"], "Y": [4]}}, {"in": ["a", "b"], "out": ["y"]}),
    (inverter(2, 4), {"in": ["a"], "out": ["y"]}),
    (inverter(2, 4), {"in": ["a", "b"]}),
    (inverter(2, 4), {"in": ["a", "b"], "out": ["y"], "spare": ["s"]}),
])
def test_unknown_cells_pins_and_port_maps_fail(cells, cell, names):
    with pytest.raises(NetlistError):
        subcircuit(design({"c": cell}), "top", names, cells, "logic", "vin", "vss")


def test_an_output_tied_to_an_input_fails(cells):
    ports = {"in": {"direction": "input", "bits": [2, 3]}, "out": {"direction": "output", "bits": [3]}}
    with pytest.raises(NetlistError):
        subcircuit(design({"c": inverter(2, 5)}, ports), "top", {"in": ["a", "b"], "out": ["y"]}, cells, "l", "vin", "vss")


def test_missing_or_garbled_files_fail(tmp_path, cells):
    assert gatelevel.main(["--json", str(tmp_path / "none.json"), "--top", "top", "--cells", str(tmp_path / "cells.spice"),
                           "--name", "l", "--out", str(tmp_path / "out.sp")]) == 1
    (tmp_path / "bad.json").write_text("{")
    assert gatelevel.main(["--json", str(tmp_path / "bad.json"), "--top", "top", "--cells", str(tmp_path / "cells.spice"),
                           "--name", "l", "--out", str(tmp_path / "out.sp")]) == 1
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(NetlistError):
        read_cells(tmp_path / "empty.spice")
    (tmp_path / "open.spice").write_text(".subckt a A Y\nX0 A Y n nfet\n")
    with pytest.raises(NetlistError):
        read_cells(tmp_path / "open.spice")
    assert not (tmp_path / "out.sp").exists()


def test_command_writes_the_cells_in_use(tmp_path):
    (tmp_path / "cells.spice").write_text(LIBRARY)
    (tmp_path / "net.json").write_text(json.dumps(design({"a": inverter(2, 4)}, {
        "in": {"direction": "input", "bits": [2]}, "out": {"direction": "output", "bits": [4]}})))
    assert gatelevel.main(["--json", str(tmp_path / "net.json"), "--top", "top", "--cells", str(tmp_path / "cells.spice"),
                           "--bits", "in=a", "--bits", "out=y", "--name", "l", "--out", str(tmp_path / "out.sp")]) == 0
    text = (tmp_path / "out.sp").read_text()
    assert "x1 a vss vss vin vin y sky130_fd_sc_hd__inv_1" in text
    assert ".subckt sky130_fd_sc_hd__inv_1 " in text and "dfrtp" not in text
