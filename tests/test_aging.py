import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import aging  # noqa: E402

CASES = ROOT / "tests" / "cases" / "aging"
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"


def header(path, mismatch):
    lines = [f".param MC_MM_SWITCH={mismatch}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global",
                 "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {COMBINED}/continuous/{name}.spice")
    lines += [f".include {COMBINED}/corners/tt.spice", f".include {COMBINED}/corners/tt/specialized_cells.spice",
              f".include {COMBINED}/rescap/res_typical__cap_typical.spice",
              f".include {COMBINED}/rescap/res_typical__cap_typical__lin.spice",
              ".option seed=7", ".temp 27", ".param vdd=1.8"]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_deck(tmp_path, deck, netlist="follower.spice", mismatch=0):
    env = dict(os.environ, SIGNOFF_HEADER=str(header(tmp_path / "header.spice", mismatch)),
               SIGNOFF_NETLIST=str(CASES / netlist), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "aging.py"), str(CASES / deck)],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"(\w+) = (\S+)$", line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return result, figures


def test_two_fingers_found_by_net():
    netlist = str(CASES / "follower.spice")
    substitutions = {"$ROOT": str(ROOT), "$SIGNOFF_HEADER": "header.spice", "$SIGNOFF_NETLIST": netlist}
    deck = aging.inline_includes((CASES / "shift.sp").read_text(), substitutions, keep={"header.spice", netlist})
    devices = aging.find_finger_devices(deck, (CASES / "follower.spice").read_text(), "lesam_core", "OUT_S")
    assert devices == ["m.xdut.xcore.xms1.msky130_fd_pr__pfet_01v8", "m.xdut.xcore.xms2.msky130_fd_pr__pfet_01v8"]


def test_shift_of_30mv_moves_follower_by_30mv(tmp_path):
    result, figures = run_deck(tmp_path, "shift.sp")
    assert result.returncode == 0, result.stderr
    assert figures["age_fingers"] == [2]
    assert 28.5 < figures["delta_mv"][0] < 31.5


def test_shift_is_relative_to_recorded_mismatch(tmp_path):
    result, figures = run_deck(tmp_path, "recorded.sp", mismatch=1)
    assert result.returncode == 0, result.stderr
    for finger in ("age_delvto_0", "age_delvto_1"):
        before, after = figures[finger]
        assert before != 0
        assert after - before == pytest.approx(-0.030, abs=1e-9)


def test_shift_ahead_of_reset_is_lost(tmp_path):
    result, figures = run_deck(tmp_path, "before_reset.sp")
    assert result.returncode == 0, result.stderr
    assert abs(figures["delta_mv"][0]) < 0.5


def test_netlist_without_sense_finger_fails(tmp_path):
    result, _ = run_deck(tmp_path, "shift.sp", netlist="no_finger.spice")
    assert result.returncode == 2
    assert "no sense finger" in result.stderr


def test_garbled_netlist_fails(tmp_path):
    result, _ = run_deck(tmp_path, "shift.sp", netlist="garbled.spice")
    assert result.returncode == 2
    assert "has no .ends" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result, _ = run_deck(tmp_path, "shift.sp", netlist="absent.spice")
    assert result.returncode == 2
    assert "no netlist" in result.stderr


def test_simulation_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text((CASES / "shift.sp").read_text().replace("print delta_mv", "print no_such_vector"))
    env = dict(os.environ, SIGNOFF_HEADER=str(header(tmp_path / "header.spice", 0)),
               SIGNOFF_NETLIST=str(CASES / "follower.spice"), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "aging.py"), str(deck)], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 1
    assert "simulation failed" in result.stderr


def test_spice_numbers():
    assert aging.spice_number("30m") == pytest.approx(0.030)
    assert aging.spice_number("0.03") == pytest.approx(0.030)
    assert aging.spice_number("30mV") == pytest.approx(0.030)
    with pytest.raises(aging.AgingError):
        aging.spice_number("thirty")


def test_top_instance_in_included_file(tmp_path):
    result, figures = run_deck(tmp_path, "included_top.sp")
    assert result.returncode == 0, result.stderr
    assert figures["age_fingers"] == [2]
    assert figures["age_delvto_0"] == [pytest.approx(-0.030)]


def test_set_params_rewrites_only_the_named_parameter():
    deck = ".param t_en=2u code_in=32 xcode_in=5\nv1 a 0 {code_in}\n.control\n.endc\n"
    out = aging.set_params(deck, {"code_in": 21})
    assert ".param t_en=2u code_in=21 xcode_in=5" in out
    with pytest.raises(aging.AgingError, match="no .param vdd"):
        aging.set_params(deck, {"vdd": 1.62})


def test_shift_taken_from_a_deck_parameter():
    deck = ".param shift=30m\n.control\n*@age shift shift\nop\n.endc\n"
    out = aging.expand(deck, ["m.x1.xms1.msky130_fd_pr__pfet_01v8"])
    assert "alter @m.x1.xms1.msky130_fd_pr__pfet_01v8[delvto] = age_delvto0_0 - 0.03" in out
    with pytest.raises(aging.AgingError, match="neither a number"):
        aging.expand(deck.replace("shift=30m", "other=1"), ["m.x1.xms1.msky130_fd_pr__pfet_01v8"])


def test_models_included_after_the_title_once():
    deck = "title\n.include /run/header.spice\nv1 a 0 1\n.end\n"
    lines = aging.with_models(deck, ["/run/header.spice", "/run/netlist.spice"]).splitlines()
    assert lines[:3] == ["title", ".include /run/netlist.spice", ".include /run/header.spice"]
    assert lines.count(".include /run/header.spice") == 1


def test_models_need_a_deck():
    with pytest.raises(aging.AgingError):
        aging.with_models("", ["/run/header.spice"])

def test_extracted_fingers_found_after_renumbering():
    netlist = """* lesam_core, extracted by Magic
.subckt lesam_core VDD VSS NB PB CORE_EN SENSE_ON OUT_S OUT_T
X0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=22.62 ps=171.08 w=2 l=2
X1 y_t gate_t OUT_T OUT_T sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X2 OUT_S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X6 y_s gate_s OUT_S OUT_S sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X9 OUT_S CORE_EN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X35 y_s gate_s OUT_S OUT_S sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X11 y_s VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 CORE_EN NB 2.64675e-15
.ends
"""
    deck = "core\nxcore vdd 0 nb pb en on out_s out_t lesam_core\n.control\nop\n.endc\n.end\n"
    devices = aging.find_finger_devices(deck, netlist, "lesam_core", "OUT_S")
    assert devices == ["m.xcore.x6.msky130_fd_pr__pfet_01v8", "m.xcore.x35.msky130_fd_pr__pfet_01v8"]


SHUNT_NETLIST = """* lesam_core, extracted by Magic
.subckt lesam_core VDD VSS NB PB CORE_EN SENSE_ON OUT_S OUT_T
X3 OUT_T y_t foot_t VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X6 y_s gate_s OUT_S OUT_S sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X11 OUT_S y_s foot_s VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X12 y_s NB VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=8
X26 foot_s CORE_EN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
.ends
"""
SHUNT_DECK = "bias\nxcore vdd 0 nb pb en on out_s out_t lesam_core\n.control\nop\n.endc\n.end\n"


def test_shunts_found_by_drain_and_gate_after_renumbering():
    sense = aging.find_shunt_device(SHUNT_DECK, SHUNT_NETLIST, "lesam_core", "OUT_S", "Y_S")
    twin = aging.find_shunt_device(SHUNT_DECK, SHUNT_NETLIST, "lesam_core", "OUT_T", "Y_T")
    assert sense == "m.xcore.x11.msky130_fd_pr__nfet_01v8"
    assert twin == "m.xcore.x3.msky130_fd_pr__nfet_01v8"


def test_missing_shunt_fails():
    without = SHUNT_NETLIST.replace("X11 OUT_S y_s foot_s", "X11 OUT_S gate_s foot_s")
    with pytest.raises(aging.AgingError, match="no shunt"):
        aging.find_shunt_device(SHUNT_DECK, without, "lesam_core", "OUT_S", "Y_S")


def test_two_shunts_on_one_side_fail():
    doubled = SHUNT_NETLIST.replace(".ends", "X40 OUT_S y_s foot_s VSS sky130_fd_pr__nfet_01v8 w=4 l=1\n.ends")
    with pytest.raises(aging.AgingError):
        aging.find_shunt_device(SHUNT_DECK, doubled, "lesam_core", "OUT_S", "Y_S")


def test_shunt_token_missing_from_deck_fails(tmp_path):
    env = {"SIGNOFF_NETLIST": str(CASES / "follower.spice"), "SIGNOFF_HEADER": "", "SIGNOFF_DIR": str(tmp_path)}
    old = {key: os.environ.get(key) for key in env}
    os.environ.update(env)
    try:
        with pytest.raises(aging.AgingError, match="no \\$PROBE_M3_S in the deck"):
            aging.simulate(str(CASES / "shift.sp"), shunts={"$PROBE_M3_S": ("OUT_S", "Y_S")})
    finally:
        for key, value in old.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value


def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice that prints the deck's first line as a figure and counts its calls."""
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text("#!/bin/sh\necho run >> \"$CALLS\"\necho \"value = $(head -c 1 \"$2\")\"\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("CALLS", str(tmp_path / "calls"))
    monkeypatch.setenv("SIGNOFF_DIR", "set")
    return tmp_path / "calls"


def bench_folder(tmp_path, bench, deck_text):
    folder = tmp_path / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    netlist = folder / "cells.spice"
    netlist.write_text(f"* The cells of bench {bench}\n.subckt a x\nr1 x 0 1k\n.ends\n")
    deck = folder / "run.aged.sp"
    deck.write_text(deck_text + f".include {netlist}\n")
    return deck, netlist


def test_identical_runs_of_two_benches_run_once(tmp_path, monkeypatch):
    calls = fake_ngspice(tmp_path, monkeypatch)
    first, first_netlist = bench_folder(tmp_path, "gain", "1 deck\n")
    second, second_netlist = bench_folder(tmp_path, "model", "1 deck\n")
    store = aging.reuse_folder(first.parent)
    assert store == (tmp_path / "spec" / ".reuse").resolve()
    one = aging.ngspice_once(first, first.read_text(), [str(first_netlist)], store, 60)
    two = aging.ngspice_once(second, second.read_text().replace(str(second_netlist), str(first_netlist)),
                             [str(first_netlist)], store, 60)
    assert calls.read_text().count("run") == 1
    assert one[:3] == two[:3] and one[1].strip() == "value = 1"
    assert one[3] == "" and str(first) in two[3]


def test_key_ignores_comments_and_follows_content(tmp_path):
    _, gain = bench_folder(tmp_path, "gain", "1 deck\n")
    _, model = bench_folder(tmp_path, "model", "1 deck\n")
    deck = "title\n.include {}\n"
    assert aging.run_key(deck.format(gain), [str(gain)]) == aging.run_key(deck.format(model), [str(model)])
    model.write_text(model.read_text().replace("1k", "2k"))
    assert aging.run_key(deck.format(gain), [str(gain)]) != aging.run_key(deck.format(model), [str(model)])
    assert aging.run_key("other\n", []) != aging.run_key("title\n", [])


def test_different_decks_both_run(tmp_path, monkeypatch):
    calls = fake_ngspice(tmp_path, monkeypatch)
    first, netlist = bench_folder(tmp_path, "gain", "1 deck\n")
    second, _ = bench_folder(tmp_path, "model", "2 deck\n")
    store = aging.reuse_folder(first.parent)
    one = aging.ngspice_once(first, first.read_text(), [str(netlist)], store, 60)
    two = aging.ngspice_once(second, second.read_text(), [str(netlist)], store, 60)
    assert calls.read_text().count("run") == 2
    assert (one[1].strip(), two[1].strip()) == ("value = 1", "value = 2")


def test_garbled_kept_run_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    deck, netlist = bench_folder(tmp_path, "gain", "1 deck\n")
    store = aging.reuse_folder(deck.parent)
    store.mkdir()
    (store / f"{aging.run_key(deck.read_text(), [str(netlist)])}.json").write_text("{not json")
    with pytest.raises(aging.AgingError, match="unreadable kept run"):
        aging.ngspice_once(deck, deck.read_text(), [str(netlist)], store, 60)


def test_no_reuse_outside_a_signoff_run(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert aging.reuse_folder(tmp_path / "spec" / "gain" / "tt") is None
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert aging.reuse_folder(tmp_path / "build" / "aging") is None


def test_decks_that_write_waveforms_are_not_reused():
    assert aging.WRITES_FILES.search(".control\ntran 10n 1u\nwrdata enable.dat v(vout)\n.endc\n")
    assert aging.WRITES_FILES.search(".control\n  WRITE out.raw\n.endc\n")
    assert not aging.WRITES_FILES.search(".control\ntran 10n 1u\nprint v(vout)\n* wrdata in a comment\n.endc\n")


def test_report_prints_the_named_figures(capsys):
    assert aging.report("bench", lambda: {"b": 2.5, "a": 1e-3, "c": 7}, ("a", "b")) == 0
    assert capsys.readouterr().out == "a = 0.001\nb = 2.5\n"


def test_report_fails_on_a_missing_figure_or_a_failed_run(capsys):
    assert aging.report("bench", lambda: {"a": 1}, ("a", "b")) == 1
    assert "bench: no figure 'b'" in capsys.readouterr().err

    def failed():
        raise aging.AgingError("simulation failed")

    assert aging.report("bench", failed, ("a",)) == 1
    captured = capsys.readouterr()
    assert "bench: simulation failed" in captured.err and captured.out == ""


FOUR_SITES = [f"m.xdut.xcore{site}.x{finger}.msky130_fd_pr__pfet_01v8" for site in range(4) for finger in (6, 35)]


def test_shift_named_instances_only():
    deck = "t\n.control\n*@age shift 30m xcore3\ntran 1n 1u\n.endc\n"
    lines = aging.expand(deck, FOUR_SITES).splitlines()
    alters = [line for line in lines if line.startswith("alter")]
    assert len(alters) == 8
    shifted = [line for line in alters if line.endswith("- 0.03")]
    assert shifted == [f"alter @{FOUR_SITES[6]}[delvto] = age_delvto0_6 - 0.03",
                       f"alter @{FOUR_SITES[7]}[delvto] = age_delvto0_7 - 0.03"]
    assert f"alter @{FOUR_SITES[0]}[delvto] = age_delvto0_0" in alters


def test_shift_of_two_instances_and_of_all():
    deck = "t\n.control\n*@age shift 30m xcore0 xcore2\ntran 1n 1u\n*@age shift 30m\n.endc\n"
    alters = [line for line in aging.expand(deck, FOUR_SITES).splitlines() if line.startswith("alter")]
    first, second = alters[:8], alters[8:]
    assert [line.endswith("- 0.03") for line in first] == [True, True, False, False, True, True, False, False]
    assert all(line.endswith("- 0.03") for line in second)


def test_shift_of_an_instance_without_fingers_fails():
    deck = "t\n.control\n*@age shift 30m xcore4\n.endc\n"
    with pytest.raises(aging.AgingError):
        aging.expand(deck, FOUR_SITES)
    # a device name is not an instance
    with pytest.raises(aging.AgingError):
        aging.expand("t\n.control\n*@age shift 30m x6\n.endc\n".replace("x6", "msky130_fd_pr__pfet_01v8"), FOUR_SITES)


def test_deck_without_directive_needs_no_finger(tmp_path):
    result, figures = run_deck(tmp_path, "plain.sp", netlist="no_finger.spice")
    assert result.returncode == 0, result.stderr
    assert figures["age_fingers"] == [0]
    assert figures["half_v"][0] == pytest.approx(0.9)
