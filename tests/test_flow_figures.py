import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))
import run_flow  # noqa: E402

SLOW = (CASES / "slack_slow.log").read_text()
FAST = (CASES / "slack_fast.log").read_text()
DRC = (CASES / "route_drc.rpt").read_text()
ROUTE = (CASES / "route.log").read_text()
CLEAN_ROUTE = ROUTE + "[INFO DRT-0199]   Number of violations = 0.\n"


def test_known_figures():
    figures = run_flow.figures({"slow": SLOW, "fast": FAST}, DRC, ROUTE)
    assert figures["setup_slack_slow_ns"] == 297.7981
    assert figures["hold_slack_fast_ns"] == 0.1936
    assert figures["setup_slack_ns"] == 297.7981
    assert figures["hold_slack_ns"] == 0.1936
    assert figures["route_drc"] == 2
    assert figures["antenna_nets"] == 2
    assert figures["violations"] == 4


def test_worst_in_either_order():
    forward = run_flow.figures({"slow": SLOW, "fast": FAST}, "", CLEAN_ROUTE)
    backward = run_flow.figures({"fast": FAST, "slow": SLOW}, "", CLEAN_ROUTE)
    assert forward["setup_slack_ns"] == backward["setup_slack_ns"] == 297.7981
    assert forward["hold_slack_ns"] == backward["hold_slack_ns"] == 0.1936
    assert forward["violations"] == backward["violations"] == 2


def test_negative_slack_kept():
    late = SLOW.replace("worst slack min 0.3952", "worst slack min -0.0500")
    assert run_flow.figures({"slow": late, "fast": FAST}, "", CLEAN_ROUTE)["hold_slack_ns"] == -0.05


@pytest.mark.parametrize("corners, drc, route", [
    ({"slow": SLOW.replace("worst slack max", "slack"), "fast": FAST}, DRC, ROUTE),
    ({"slow": SLOW, "fast": FAST.replace("Found 2 net", "Found net")}, DRC, ROUTE),
    ({"slow": SLOW, "fast": FAST + "worst slack min 0.1\n"}, DRC, ROUTE),
    ({"slow": SLOW, "fast": FAST + "[ERROR STA-0164] can't read spef\n"}, DRC, ROUTE),
    ({"slow": SLOW, "fast": FAST}, DRC, ""),
    ({"slow": SLOW, "fast": FAST}, "", ROUTE),
    ({"slow": "", "fast": FAST}, DRC, ROUTE),
    ({}, DRC, ROUTE),
])
def test_missing_or_garbled_fails(corners, drc, route):
    with pytest.raises(run_flow.FlowError):
        run_flow.figures(corners, drc, route)


def test_corner_libraries_from_config():
    libraries = run_flow.corner_libraries((ROOT / "flow" / "config.mk").read_text(), "/pdk")
    folder = Path("/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib")
    assert libraries == {"slow": folder / "sky130_fd_sc_hd__ss_n40C_1v60.lib",
                         "fast": folder / "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


def test_corner_library_missing_fails():
    config = (ROOT / "flow" / "config.mk").read_text().replace("export FAST_LIB_FILES", "FAST_LIBRARY")
    with pytest.raises(run_flow.FlowError):
        run_flow.corner_libraries(config, "/pdk")


CONFIG = (ROOT / "flow" / "config.mk").read_text()
SDC = (ROOT / "flow" / "lesam_ctrl.sdc").read_text()


def test_default_design_unchanged():
    assert run_flow.arguments([]).design == "lesam_ctrl"
    assert run_flow.work_folder("lesam_ctrl") == run_flow.WORK
    assert run_flow.work_folder("lesam_ms_ctrl") != run_flow.WORK


def test_unknown_design_refused():
    with pytest.raises(SystemExit):
        run_flow.arguments(["--design", "lesam_ms"])
    with pytest.raises(run_flow.FlowError):
        run_flow.design_config("lesam_ms", CONFIG, SDC, Path("/w/lesam_ms.sdc"))


def test_multi_site_config():
    config, sdc = run_flow.design_config("lesam_ms_ctrl", CONFIG, SDC, Path("/w/lesam_ms_ctrl.sdc"))
    lines = config.splitlines()
    assert "export DESIGN_NAME = lesam_ms_ctrl" in lines
    assert ("export VERILOG_FILES = $(LESAM_ROOT)/rtl/lesam_ctrl.sv $(LESAM_ROOT)/rtl/lesam_ms_ctrl.sv"
            in lines)
    assert "export SDC_FILE = /w/lesam_ms_ctrl.sdc" in lines
    assert run_flow.corner_libraries(config, "/pdk") == run_flow.corner_libraries(CONFIG, "/pdk")
    assert sdc.splitlines()[0] == "current_design lesam_ms_ctrl"
    assert sdc.replace("lesam_ms_ctrl", "lesam_ctrl") == SDC
    assert len(lines) == len(CONFIG.splitlines())


@pytest.mark.parametrize("config, sdc", [
    (CONFIG.replace("export DESIGN_NAME = lesam_ctrl", "export DESIGN_NAME = other"), SDC),
    (CONFIG.replace("export SDC_FILE", "SDC_FILE"), SDC),
    (CONFIG + "export VERILOG_FILES = extra.sv\n", SDC),
    (CONFIG, SDC.replace("current_design lesam_ctrl", "")),
])
def test_multi_site_config_from_a_changed_file_fails(config, sdc):
    with pytest.raises(run_flow.FlowError):
        run_flow.design_config("lesam_ms_ctrl", config, sdc, Path("/w/lesam_ms_ctrl.sdc"))


def test_design_sources_exist():
    for sources in run_flow.DESIGNS.values():
        assert all((ROOT / source).is_file() for source in sources)
