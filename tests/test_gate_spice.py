import copy
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "gates"
sys.path.insert(0, str(ROOT / "flow"))
import gate_spice  # noqa: E402


def load():
    design = json.loads((CASES / "small.json").read_text())
    kit = gate_spice.subckt_ports((CASES / "cells.spice").read_text())
    pins = gate_spice.subckt_ports((CASES / "pins.spice").read_text())["lesam_ctrl"]
    return design, kit, pins


def test_pins_in_kit_order():
    design, kit, pins = load()
    lines = gate_spice.build(design, "lesam_ctrl", kit, pins)
    assert lines == [
        "x1 CODE_IN0 CODE_IN1 VSS VSS VDD VDD n_both_low sky130_fd_sc_hd__nand2_1",
        "x2 n_both_low VDD VSS VSS VDD VDD C0 sky130_fd_sc_hd__nand2_1",
        "x3 CLK n_both_low RST_N VSS VSS VDD VDD CODE_OUT0 sky130_fd_sc_hd__dfrtp_1",
    ]


def test_swapped_kit_order_follows():
    design, kit, pins = load()
    kit["sky130_fd_sc_hd__nand2_1"] = ["B", "A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    lines = gate_spice.build(design, "lesam_ctrl", kit, pins)
    assert lines[0].startswith("x1 CODE_IN1 CODE_IN0 ")


def test_continued_subckt_line():
    _, kit, pins = load()
    assert kit["sky130_fd_sc_hd__dfrtp_1"][-1] == "Q"
    assert pins == ["VDD", "VSS", "CLK", "RST_N", "CODE_IN0", "CODE_IN1", "C0", "CODE_OUT0"]


@pytest.mark.parametrize("pin, port", [
    ("C5", ("code_applied", 5)),
    ("CODE_IN3", ("code_in", 3)),
    ("CODE_OUT0", ("code_out", 0)),
    ("DRIFT6", ("drift", 6)),
    ("READ_START", ("read_start", 0)),
    ("READ_DONE", ("read_done", 0)),
    ("RANGE", ("range", 0)),
    ("RD", ("rd", 0)),
])
def test_pin_to_port(pin, port):
    assert gate_spice.rtl_port(pin) == port


def test_cosim_pins_cover_each_bit_once():
    pins = gate_spice.subckt_ports((ROOT / "spice" / "lesam_ctrl.spice").read_text())["lesam_ctrl"]
    bits = [gate_spice.rtl_port(pin) for pin in pins if pin not in ("VDD", "VSS")]
    assert len(set(bits)) == len(bits)
    widths = {}
    for port, index in bits:
        widths[port] = widths.get(port, 0) + 1
    for port, width in widths.items():
        assert sorted(index for name, index in bits if name == port) == list(range(width))
    assert widths["drift"] == 7
    assert widths["code_in"] == widths["code_applied"] == widths["code_out"] == 6


@pytest.mark.parametrize("change, message", [
    (lambda d: d["cells"]["$abc$1$gate"]["connections"].pop("B"), "pin B"),
    (lambda d: d["cells"]["$abc$1$gate"].update(type="sky130_fd_sc_hd__nor2_1"), "does not hold"),
    (lambda d: d["cells"]["$abc$2$gate"]["connections"].update(B=["x"]), "is x"),
    (lambda d: d["cells"]["code$reg"]["connections"].update(SET_B=[3]), "SET_B"),
    (lambda d: d["ports"].pop("rst_n"), "RST_N"),
    (lambda d: d["ports"].update(spare={"direction": "input", "bits": [9]}), "spare"),
    (lambda d: d["ports"]["code_out"].update(bits=[6]), "one net"),
])
def test_bad_input_fails(change, message):
    design, kit, pins = load()
    design = copy.deepcopy(design)
    change(design["modules"]["lesam_ctrl"])
    with pytest.raises(gate_spice.NetlistError, match=message):
        gate_spice.build(design, "lesam_ctrl", kit, pins)


def test_command_fails_on_garbled_json(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"modules": {"lesam_ctrl": ')
    out = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "gate_spice.py"), str(garbled),
                             str(CASES / "cells.spice"), str(CASES / "pins.spice"), str(out)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not out.exists()


def test_cell_blocks_of_the_used_cells():
    text = (CASES / "cells.spice").read_text()
    blocks = gate_spice.subckt_texts(text, {"sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__nand2_1"})
    assert [block[0].split()[1] for block in blocks] == ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__nand2_1"]
    assert all(block[-1].lower().startswith(".ends") for block in blocks)
    assert any(line.startswith("+") for line in blocks[0])


def test_cell_missing_from_the_kit_fails():
    text = (CASES / "cells.spice").read_text()
    with pytest.raises(gate_spice.NetlistError, match="sky130_fd_sc_hd__xor2_1"):
        gate_spice.subckt_texts(text, {"sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__xor2_1"})


def test_cell_without_ends_fails():
    text = (CASES / "cells.spice").read_text()
    cut = text[:text.rindex(".ends")]
    with pytest.raises(gate_spice.NetlistError, match="no .ends"):
        gate_spice.subckt_texts(cut, {"sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__nand2_1"})


def test_cell_file_written_with_the_netlist(tmp_path):
    out, cells = tmp_path / "gates.spice", tmp_path / "cells.spice"
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "gate_spice.py"), str(CASES / "small.json"),
                             str(CASES / "cells.spice"), str(CASES / "pins.spice"), str(out), str(cells)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    written = cells.read_text()
    assert written.count(".subckt") == 2 and written.count(".ends") == 2


MS_PINS = ("VDD VSS CLK EN RST_N TRIM_START READ_START STRESS_EN AUTO SITE0 SITE1 CMP "
           "CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4 CODE_IN5 "
           "CORE_EN0 CORE_EN1 CORE_EN2 CORE_EN3 SENSE_ON0 SENSE_ON1 SENSE_ON2 SENSE_ON3 "
           "SEL0 SEL1 SEL2 SEL3 C0 C1 C2 C3 C4 C5 XU RD CMP_CLK "
           "CODE_OUT0 CODE_OUT1 CODE_OUT2 CODE_OUT3 CODE_OUT4 CODE_OUT5 DONE "
           "DRIFT0 DRIFT1 DRIFT2 DRIFT3 DRIFT4 DRIFT5 DRIFT6 READ_DONE RANGE SITE_OUT0 SITE_OUT1").split()


@pytest.mark.parametrize("pin, port", [
    ("CORE_EN", ("core_en", 0)),
    ("CORE_EN3", ("core_en", 3)),
    ("SENSE_ON2", ("sense_on", 2)),
    ("SEL1", ("sel", 1)),
    ("SITE1", ("site", 1)),
    ("SITE_OUT1", ("site_out", 1)),
    ("AUTO", ("auto", 0)),
])
def test_multi_site_pin_to_port(pin, port):
    assert gate_spice.rtl_port(pin) == port


def test_multi_site_cosim_pins():
    pins = gate_spice.subckt_ports((ROOT / "spice" / "lesam_ms_ctrl.spice").read_text())["lesam_ms_ctrl"]
    assert pins == MS_PINS
    bits = [gate_spice.rtl_port(pin) for pin in pins if pin not in ("VDD", "VSS")]
    assert len(set(bits)) == len(bits)
    widths = {}
    for port, _ in bits:
        widths[port] = widths.get(port, 0) + 1
    assert widths["core_en"] == widths["sense_on"] == widths["sel"] == 4
    assert widths["site"] == widths["site_out"] == 2


def test_top_named_on_the_command_line(tmp_path):
    out, cells = tmp_path / "gates.spice", tmp_path / "cells.spice"
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "gate_spice.py"), "--top", "lesam_ms_ctrl",
                             str(CASES / "ms_small.json"), str(CASES / "cells.spice"), str(CASES / "ms_pins.spice"),
                             str(out), str(cells)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert ".subckt lesam_ms_ctrl VDD VSS CLK RST_N SITE0 SITE1 SEL0 SEL1 SITE_OUT0" in lines
    assert lines[-1] == ".ends lesam_ms_ctrl"
    assert "x1 SEL0 SEL1 VSS VSS VDD VDD SITE_OUT0 sky130_fd_sc_hd__nand2_1" in lines
    assert "x3 CLK SITE1 RST_N VSS VSS VDD VDD SEL1 sky130_fd_sc_hd__dfrtp_1" in lines


def test_default_top_is_not_the_multi_site_one(tmp_path):
    out = tmp_path / "gates.spice"
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "gate_spice.py"), str(CASES / "ms_small.json"),
                             str(CASES / "cells.spice"), str(CASES / "ms_pins.spice"), str(out)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no subcircuit lesam_ctrl" in result.stderr
    assert not out.exists()
