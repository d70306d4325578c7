import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic_run", "tb/logic/run.py")
netlist = load("spice_netlist", "syn/spice_netlist.py")


def result(name, **options):
    return logic.parse_result((CASES / name).read_text(), **options)


# BENCH RESULT
def test_result_pass():
    assert result("logic_result_pass.txt") == (0, 0)


def test_result_failures():
    assert result("logic_result_fail.txt") == (7, 0)


def test_result_reset():
    assert result("logic_result_reset.txt", want_unknowns=True) == (2, 18)


@pytest.mark.parametrize("name", ["logic_result_missing.txt", "logic_result_twice.txt",
                                  "logic_result_garbled.txt"])
def test_result_broken(name):
    with pytest.raises(logic.BenchError):
        result(name)


def test_result_unknowns_expected():
    with pytest.raises(logic.BenchError):
        result("logic_result_pass.txt", want_unknowns=True)
    with pytest.raises(logic.BenchError):
        result("logic_result_reset.txt")


def test_sweep_cases():
    assert logic.parse_sweep((CASES / "logic_result_pass.txt").read_text()) == 2400


@pytest.mark.parametrize("name", ["logic_result_missing.txt", "logic_sweep_empty.txt",
                                  "logic_sweep_garbled.txt"])
def test_sweep_broken(name):
    with pytest.raises(logic.BenchError):
        logic.parse_sweep((CASES / name).read_text())


# SPICE NETLIST
ORDER = ["CLK", "A0", "A1", "SLP"]


def subckt(kit_text=None, source=None):
    kit = netlist.kit_pin_order(kit_text or (CASES / "logic_kit_cells.spice").read_text())
    design = source or json.loads((CASES / "logic_netlist.json").read_text())
    return netlist.write_subckt(design, kit, order=ORDER)


def test_pins_in_kit_order():
    lines, cells = subckt()
    assert lines[0] == ".subckt clads_seq CLK A0 A1 SLP VDD VSS"
    assert "Xu_gate gate_out A0 A1 VDD VSS sg13g2_nor2b_1" in lines
    assert "Xsyn0 SLP CLK gate_out VDD VSS sg13g2_lgcp_1" in lines
    assert lines[-1] == ".ends clads_seq"
    assert cells == {"sg13g2_nor2b_1": 1, "sg13g2_lgcp_1": 1}


def test_pins_follow_the_kit():
    swapped = (CASES / "logic_kit_cells.spice").read_text().replace("Y A B_N", "Y B_N A")
    lines, _ = subckt(kit_text=swapped)
    assert "Xu_gate gate_out A1 A0 VDD VSS sg13g2_nor2b_1" in lines


def test_unknown_cell():
    design = json.loads((CASES / "logic_netlist.json").read_text())
    design["modules"]["clads_seq"]["cells"]["u_gate"]["type"] = "sg13g2_nor2b_9"
    with pytest.raises(netlist.NetlistError):
        subckt(source=design)


def test_missing_pin():
    design = json.loads((CASES / "logic_netlist.json").read_text())
    del design["modules"]["clads_seq"]["cells"]["u_gate"]["connections"]["B_N"]
    with pytest.raises(netlist.NetlistError):
        subckt(source=design)


def test_constant_net():
    design = json.loads((CASES / "logic_netlist.json").read_text())
    design["modules"]["clads_seq"]["cells"]["u_gate"]["connections"]["A"] = ["0"]
    with pytest.raises(netlist.NetlistError):
        subckt(source=design)


def test_ports_differ():
    design = json.loads((CASES / "logic_netlist.json").read_text())
    del design["modules"]["clads_seq"]["ports"]["SLP"]
    with pytest.raises(netlist.NetlistError):
        subckt(source=design)
