import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "netlist_spice.py"
CASES = ROOT / "tests" / "cases"


def run(netlist, tmp_path, top="pair", cells=CASES / "cells_small.spice"):
    out = tmp_path / "out.spice"
    result = subprocess.run(
        [sys.executable, SCRIPT, netlist, "--top", top, "--cells", cells, "--out", out],
        capture_output=True, text=True,
    )
    return result, out


def body(out):
    return [line for line in out.read_text().splitlines() if not line.startswith("*")]


def test_pins_follow_the_kit_order(tmp_path):
    result, out = run(CASES / "two_cells.json", tmp_path)
    assert result.returncode == 0, result.stderr
    assert body(out) == [
        ".subckt pair clk d_1 d_0 q VDD VSS",
        "Xu_flop clk gated VDD VSS VSS VDD VDD q sky130_fd_sc_hd__dfrtp_1",
        "Xu_gate d_1 d_0 VSS VSS VDD VDD gated sky130_fd_sc_hd__and2b_1",
        ".ends pair",
    ]


def test_swapped_pins_change_the_netlist(tmp_path):
    design = json.loads((CASES / "two_cells.json").read_text())
    gate = design["modules"]["pair"]["cells"]["u_gate"]["connections"]
    gate["A_N"], gate["B"] = gate["B"], gate["A_N"]
    netlist = tmp_path / "swapped.json"
    netlist.write_text(json.dumps(design))
    result, out = run(netlist, tmp_path)
    assert result.returncode == 0, result.stderr
    assert "Xu_gate d_0 d_1 VSS VSS VDD VDD gated sky130_fd_sc_hd__and2b_1" in body(out)


def test_unknown_cell_fails(tmp_path):
    design = json.loads((CASES / "two_cells.json").read_text())
    design["modules"]["pair"]["cells"]["u_gate"]["type"] = "sky130_fd_sc_hd__nand9_1"
    netlist = tmp_path / "unknown.json"
    netlist.write_text(json.dumps(design))
    result, out = run(netlist, tmp_path)
    assert result.returncode == 1
    assert "nand9" in result.stderr
    assert not out.exists()


def test_unconnected_input_fails(tmp_path):
    design = json.loads((CASES / "two_cells.json").read_text())
    del design["modules"]["pair"]["cells"]["u_flop"]["connections"]["D"]
    netlist = tmp_path / "open.json"
    netlist.write_text(json.dumps(design))
    result, _ = run(netlist, tmp_path)
    assert result.returncode == 1
    assert "input D" in result.stderr


@pytest.mark.parametrize("text", ["", "{\"modules\": ", "not json"])
def test_garbled_netlist_fails(tmp_path, text):
    netlist = tmp_path / "garbled.json"
    netlist.write_text(text)
    result, out = run(netlist, tmp_path)
    assert result.returncode == 1
    assert not out.exists()


def test_missing_top_fails(tmp_path):
    result, _ = run(CASES / "two_cells.json", tmp_path, top="absent")
    assert result.returncode == 1
    assert "absent" in result.stderr


def test_empty_cell_library_fails(tmp_path):
    cells = tmp_path / "empty.spice"
    cells.write_text("* nothing\n")
    result, _ = run(CASES / "two_cells.json", tmp_path, cells=cells)
    assert result.returncode == 1


def test_two_nets_cleaned_to_one_name_fail(tmp_path):
    design = json.loads((CASES / "two_cells.json").read_text())
    # "g.x" and "g_x" both clean to g_x, which would short the two nets
    design["modules"]["pair"]["netnames"] = {"g.x": {"hide_name": 0, "bits": [6]},
                                             "g_x": {"hide_name": 0, "bits": [7]}}
    netlist = tmp_path / "clash.json"
    netlist.write_text(json.dumps(design))
    result, out = run(netlist, tmp_path)
    assert result.returncode == 1
    assert "two nets are named g_x" in result.stderr
    assert not out.exists()
