#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "lesam_ctrl.sdc"
THREADS = "2"

# sources of each design; lesam_ctrl runs on flow/config.mk as it stands, and every other design on
# a copy of it and of the SDC with its own name and sources
DESIGNS = {
    "lesam_ctrl": ["rtl/lesam_ctrl.sv"],
    "lesam_ms_ctrl": ["rtl/lesam_ctrl.sv", "rtl/lesam_ms_ctrl.sv"],
}


class FlowError(Exception):
    pass


def run(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} failed ({result.returncode}), see {log}\n" + "\n".join(tail))


def one_number(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one match of '{pattern}', found {len(found)}")
    return float(found[0])


def route_drc_count(report, route_log):
    listed = len(re.findall(r"^violation type:", report, re.MULTILINE))

    # the router's own last count must agree with the report
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        raise FlowError("no violation count in the detailed route log")
    if int(counts[-1]) != listed:
        raise FlowError(f"route log ends at {counts[-1]} violations, report lists {listed}")
    return listed


def corner_libraries(config, pdk_root):
    """Liberty file of each timing corner, as config.mk hands them to the flow."""
    folder = re.findall(r"^LIB_DIR = \$\(PDK_ROOT\)/(\S+)$", config, re.MULTILINE)
    names = re.findall(r"^export (SLOW|FAST)_LIB_FILES = \$\(LIB_DIR\)/(\S+)$", config, re.MULTILINE)
    if len(folder) != 1 or sorted(corner for corner, _ in names) != ["FAST", "SLOW"]:
        raise FlowError("config.mk gives no single LIB_DIR, SLOW_LIB_FILES and FAST_LIB_FILES")
    return {corner.lower(): Path(pdk_root) / folder[0] / name for corner, name in names}


def work_folder(design):
    return WORK if design == "lesam_ctrl" else WORK.with_name(f"flow_{design}")


def replace_once(pattern, replacement, text, what):
    changed, count = re.subn(pattern, lambda match: replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise FlowError(f"{what}: expected one match of '{pattern}', found {count}")
    return changed


def design_config(design, config, sdc, sdc_path):
    """config.mk and SDC texts of a design, derived from those of lesam_ctrl."""
    if design not in DESIGNS:
        raise FlowError(f"unknown design {design}, known: {', '.join(DESIGNS)}")
    sources = " ".join(f"$(LESAM_ROOT)/{source}" for source in DESIGNS[design])
    config = replace_once(r"^export DESIGN_NAME = lesam_ctrl$", f"export DESIGN_NAME = {design}", config,
                          "config.mk design name")
    config = replace_once(r"^export VERILOG_FILES = .*$", f"export VERILOG_FILES = {sources}", config,
                          "config.mk sources")
    config = replace_once(r"^export SDC_FILE = .*$", f"export SDC_FILE = {sdc_path}", config, "config.mk SDC")
    sdc = replace_once(r"^current_design lesam_ctrl$", f"current_design {design}", sdc, "SDC design")
    return config, sdc


def corner_figures(corner, text):
    if re.search(r"^\[ERROR", text, re.MULTILINE):
        raise FlowError(f"openroad reported an error at the {corner} corner")
    setup = one_number(r"^worst slack max (\S+)", text, f"{corner} setup slack")
    hold = one_number(r"^worst slack min (\S+)", text, f"{corner} hold slack")
    antennas = one_number(r"Found (\d+) net violations", text, f"{corner} antenna check")
    return setup, hold, int(antennas)


def figures(corner_logs, drc_report, route_log):
    result = {}
    setups, holds, antennas = [], [], []
    for corner, text in corner_logs.items():
        setup, hold, antenna = corner_figures(corner, text)
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
        setups.append(setup)
        holds.append(hold)
        antennas.append(antenna)
    if not setups:
        raise FlowError("no corner was timed")
    drc = route_drc_count(drc_report, route_log)
    result["setup_slack_ns"] = min(setups)
    result["hold_slack_ns"] = min(holds)
    result["route_drc"] = drc
    result["antenna_nets"] = max(antennas)
    result["violations"] = drc + max(antennas)
    return result


def time_corner(corner, library, results, work):
    env = dict(os.environ, RESULTS_DIR=str(results), LESAM_LIB=str(library))
    log = work / f"slack_{corner}.log"
    run(["openroad", "-exit", "-no_init", "-threads", THREADS, str(ROOT / "flow" / "slack.tcl")],
        log, env)
    return log.read_text(errors="replace")


def arguments(argv):
    parser = argparse.ArgumentParser(description="the logic through the stock OpenROAD flow")
    parser.add_argument("--design", default="lesam_ctrl", choices=sorted(DESIGNS))
    return parser.parse_args(argv)


def main(argv=None):
    design = arguments(argv).design
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    work = work_folder(design)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    config = CONFIG
    if design != "lesam_ctrl":
        config, sdc = work / "config.mk", work / f"{design}.sdc"
        config_text, sdc_text = design_config(design, CONFIG.read_text(), SDC.read_text(), sdc)
        config.write_text(config_text)
        sdc.write_text(sdc_text)

    libraries = corner_libraries(config.read_text(), os.environ.get("PDK_ROOT", "/opt/pdk"))
    run(["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={config}",
         f"WORK_HOME={work}", f"LESAM_ROOT={ROOT}", f"NUM_CORES={THREADS}", "finish"],
        work / "flow.log")

    platform_path = Path("sky130hd") / design / "base"
    results = work / "results" / platform_path
    reports = work / "reports" / platform_path
    logs = work / "logs" / platform_path

    corner_logs = {corner: time_corner(corner, library, results, work) for corner, library in libraries.items()}
    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise FlowError(f"no routing DRC report {drc_report}")
    route_log = (logs / "5_2_route.log").read_text(errors="replace")

    for name, value in figures(corner_logs, drc_report.read_text(), route_log).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
