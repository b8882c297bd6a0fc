#!/usr/bin/env python3
"""Bursts of lesam_ms on chosen sites: per-site trim and reading, a site change, burst current.

sites: a trim of one site (sample N trims site (N - 1) mod 4) with every sense device unstressed,
then a fresh enable of that site with the stored code, its sense device shifted by 30 mV, the other
sites stressed, an analog reading and a digital one. switch: a burst on site 2, then AUTO advances
to site 3, whose valid time is timed from its own EN. current and stress: the supply current of a
burst and of stress mode.
"""

import argparse
import os
import sys
from dataclasses import dataclass

from aging import AgingError, environment, print_fingers, simulate

SITES = 4
FIRST_US = 2.0
GAP_US = 3.0
# the host sets SITE, AUTO and CODE_IN while EN is low
SETUP_US = 1.0
RESET_US = 0.5
EDGE_US = 0.002
SHIFT = "30m"
VALID_MV = 1.25
PINS = ["en", "rst", "trim", "read", "stress", "auto", "site0", "site1"] + [f"cin{bit}" for bit in range(6)]


class BenchError(Exception):
    pass


@dataclass
class Burst:
    site: int
    code: int = 32
    auto: bool = False
    length_us: float = 100.0
    trim_at_us: float = None
    read_at_us: float = None
    window_us: tuple = None


def starts(bursts):
    times, now = [], FIRST_US
    for burst in bursts:
        times.append(now)
        now += burst.length_us + GAP_US
    return times


def pwl(initial, changes):
    """A PWL source text from a level (0 or 1) and its later (time in us, level) changes."""
    points, level = [(0.0, initial)], initial
    for time, new in sorted(changes):
        if new != level:
            points += [(time, level), (time + EDGE_US, new)]
            level = new
    return " ".join(f"{time:.6g}u {'{vdd}' if value else '0'}" for time, value in points)


def sources(bursts, stress):
    times = starts(bursts)
    changes = {pin: [] for pin in PINS}
    changes["rst"].append((RESET_US, 1))
    for burst, start in zip(bursts, times):
        end = start + burst.length_us
        changes["en"] += [(start, 1), (end, 0)]
        for pin, at in (("trim", burst.trim_at_us), ("read", burst.read_at_us)):
            if at is not None:
                changes[pin] += [(start + at, 1), (end, 0)]
        host = {"auto": int(burst.auto), "site0": burst.site & 1, "site1": burst.site >> 1 & 1}
        host.update({f"cin{bit}": burst.code >> bit & 1 for bit in range(6)})
        for pin, level in host.items():
            changes[pin].append((start - SETUP_US, level))
    initial = {pin: 0 for pin in PINS}
    initial["stress"] = int(stress)
    return [f"v{pin} {pin}_src 0 pwl({pwl(initial[pin], changes[pin])})" for pin in PINS]


def bits(name, count, at_us):
    return [f"meas tran {name}{bit}_v find v({name}{bit}) at={at_us:.6g}u" for bit in range(count)]


def value_of(name, count):
    return " + ".join(f"{1 << bit}*({name}{bit}_v gt half)" for bit in range(count))


def measures(bursts):
    lines = ["let half = v(vdd)[0]/2"]
    printed = []
    for index, (burst, start) in enumerate(zip(bursts, starts(bursts)), 1):
        end = start + burst.length_us
        late = end - 0.5
        lines += [f"meas tran so{bit}_v find v(site_out{bit}) at={late:.6g}u" for bit in range(2)]
        lines.append(f"let site_{index} = (so0_v gt half) + 2*(so1_v gt half)")
        printed.append(f"site_{index}")
        if burst.window_us:
            first, last = (start + time for time in burst.window_us)
            lines += [f"meas tran out_{index} avg v(vout) from={first:.6g}u to={last:.6g}u",
                      f"meas tran rep_{index} avg v(vrep) from={first:.6g}u to={last:.6g}u",
                      f"let reading_{index}_mv = 1000*(out_{index} - rep_{index})",
                      f"let out_level_v = out_{index}",
                      f"let rep_level_v = rep_{index}",
                      f"let error_out = abs(v(vout) - out_{index})",
                      f"let error_rep = abs(v(vrep) - rep_{index})",
                      f"meas tran last_out_{index} when error_out={VALID_MV}m cross=last from={start:.6g}u to={last:.6g}u",
                      f"meas tran last_rep_{index} when error_rep={VALID_MV}m cross=last from={start:.6g}u to={last:.6g}u",
                      f"let valid_{index}_us = 1e6*max(last_out_{index}, last_rep_{index}) - {start:.6g}"]
            printed += [f"reading_{index}_mv", f"valid_{index}_us", "out_level_v", "rep_level_v"]
        if burst.trim_at_us is not None:
            lines += bits("code_out", 6, late)
            lines += [f"meas tran done_{index}_v find v(done) at={late:.6g}u",
                      f"meas tran done_at_{index} when v(done)=half rise=1 from={start:.6g}u to={end:.6g}u",
                      f"meas tran tout_{index} avg v(vout) from={end - 6:.6g}u to={end - 1:.6g}u",
                      f"meas tran trep_{index} avg v(vrep) from={end - 6:.6g}u to={end - 1:.6g}u",
                      f"let code_{index} = {value_of('code_out', 6)}",
                      f"let done_{index} = done_{index}_v gt half",
                      f"let done_{index}_us = 1e6*done_at_{index} - {start:.6g}",
                      f"let residual_{index}_mv = 1000*(tout_{index} - trep_{index})"]
            printed += [f"code_{index}", f"done_{index}", f"done_{index}_us", f"residual_{index}_mv"]
        if burst.read_at_us is not None:
            lines += bits("drift", 7, late)
            lines += [f"meas tran read_done_{index}_v find v(read_done) at={late:.6g}u",
                      f"meas tran range_{index}_v find v(range) at={late:.6g}u",
                      f"let drift_{index} = {value_of('drift', 7)} - 128*(drift6_v gt half)",
                      f"let read_done_{index} = read_done_{index}_v gt half",
                      f"let range_{index} = range_{index}_v gt half"]
            printed += [f"drift_{index}", f"read_done_{index}", f"range_{index}"]
    lines.append("print " + " ".join(printed))
    return lines


def burst_current(bursts, supply):
    """Mean supply current of the last burst, from its EN to the end of its reading window."""
    start = starts(bursts)[-1]
    end = start + bursts[-1].window_us[1]
    return [f"let isup = -i({supply})",
            f"meas tran burst_a avg isup from={start:.6g}u to={end:.6g}u",
            "let burst_ua = 1e6*burst_a",
            "print burst_ua"]


def logic_deck(title, bursts, stress=False):
    """The logic alone as kit gates under the same pins, for its share of a burst's current."""
    end = starts(bursts)[-1] + bursts[-1].length_us + 0.5
    lines = [f"lesam_ms_ctrl {title}",
             ".include $ROOT/build/gates/lesam_ms_ctrl.spice",
             ".include $ROOT/build/gates/lesam_ms_ctrl_cells.spice",
             ".include $ROOT/benches/harness_ms_logic.spice",
             "",
             ".param t_clk=500n t_edge=2n",
             "vlogic vdd 0 {vdd}"]
    lines += sources(bursts, stress)
    lines += ["", ".control", "save i(vlogic)", f"tran 10n {end:.6g}u"]
    lines += burst_current(bursts, "vlogic")
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def deck(title, bursts, stress=False, shift_site=None, current=False):
    end = starts(bursts)[-1] + bursts[-1].length_us + 0.5
    saved = ["v(vdd)", "v(vout)", "v(vrep)", "v(done)", "v(read_done)", "v(range)", "v(site_out0)", "v(site_out1)"]
    saved += [f"v(code_out{bit})" for bit in range(6)] + [f"v(drift{bit})" for bit in range(7)]
    if current:
        saved.append("i(vsup)")
    lines = [f"lesam_ms {title}",
             ".include $ROOT/spice/lesam_ms_ctrl.spice",
             ".include $ROOT/spice/lesam_ms.spice",
             ".include $ROOT/benches/harness_ms.spice",
             "",
             ".param t_clk=500n t_edge=2n",
             "vsup vdd 0 {vdd}"]
    lines += sources(bursts, stress)
    lines += ["", ".control", "save " + " ".join(saved)]
    if shift_site is not None:
        lines.append(f"*@age shift {SHIFT} xcore{shift_site}")
    lines.append(f"tran 10n {end:.6g}u")
    lines += measures(bursts)
    if current:
        lines += burst_current(bursts, "vsup")
    if shift_site is not None:
        lines.append("*@age print")
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def run(workdir, name, text):
    path = workdir / f"{name}.sp"
    path.write_text(text)
    return simulate(str(path), tag=name)


def sample_site():
    seed = os.environ.get("SIGNOFF_SEED", "")
    try:
        number = int(seed) if seed else 0
    except ValueError:
        raise BenchError(f"SIGNOFF_SEED {seed!r} is not a number")
    return (number - 1) % SITES if number > 0 else 0


def check(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)} in the run")


def sites(workdir):
    site = sample_site()
    trim = run(workdir, "trim", deck(f"trim of site {site}, sense devices unstressed",
                                     [Burst(site, trim_at_us=3, length_us=145)]))
    check(trim, ["code_1", "done_1", "done_1_us", "residual_1_mv", "site_1"])
    code = int(round(trim["code_1"]))
    read = run(workdir, "read", deck(f"site {site} aged 30 mV, read with its stored code",
                                     [Burst(site, code, window_us=(62, 72), read_at_us=72, length_us=171)],
                                     stress=True, shift_site=site))
    check(read, ["reading_1_mv", "valid_1_us", "drift_1", "read_done_1", "range_1", "site_1"])
    errors = sum(int(round(figures["site_1"])) != site for figures in (trim, read))
    errors += int(trim["done_1"] != 1) + int(read["read_done_1"] != 1)
    print_fingers(read)
    return [f"site = {site}", f"stored_code = {code}",
            f"trim_residual_mv = {abs(trim['residual_1_mv']):.6g}",
            f"gain_mv = {read['reading_1_mv'] - trim['residual_1_mv']:.6g}",
            f"trim_done_us = {trim['done_1_us']:.6g}",
            f"reading_mv = {read['reading_1_mv']:.6g}",
            f"valid_us = {read['valid_1_us']:.6g}",
            f"drift_30mv = {int(round(read['drift_1']))}",
            f"range_30mv = {int(round(read['range_1']))}",
            f"site_errors = {errors}"]


def switch(workdir):
    bursts = [Burst(2, length_us=50), Burst(0, auto=True, length_us=100, window_us=(90, 100))]
    figures = run(workdir, "switch", deck("a burst on site 2, then AUTO to site 3", bursts,
                                          stress=True, current=True))
    check(figures, ["site_1", "site_2", "valid_2_us", "reading_2_mv"])
    errors = int(round(figures["site_1"]) != 2) + int(round(figures["site_2"]) != 3)
    check(figures, ["out_level_v", "rep_level_v"])
    return [f"site_change_us = {figures['valid_2_us']:.6g}",
            f"reading_mv = {figures['reading_2_mv']:.6g}",
            f"level_min_v = {min(figures['out_level_v'], figures['rep_level_v']):.6g}",
            f"level_max_v = {max(figures['out_level_v'], figures['rep_level_v']):.6g}",
            f"site_errors = {errors}"]


STRESS_RUN_US = 20.0
STRESS_FROM_US, STRESS_TO_US = 10.0, 19.0
STRESS_EN_US = 2.0


def stress_sources():
    """EN low throughout, RST_N released, STRESS_EN raised, CODE_IN at 32 and site 0."""
    levels = {pin: 0 for pin in PINS}
    levels["cin5"] = 1
    lines = []
    for pin in PINS:
        changes = {"rst": [(RESET_US, 1)], "stress": [(STRESS_EN_US, 1)]}.get(pin, [])
        lines.append(f"v{pin} {pin}_src 0 pwl({pwl(levels[pin], changes)})")
    return lines


def stress_deck(logic_alone):
    """Stress mode, with the logic in d_cosim (its buffers drawing their current) or the gates alone."""
    supply = "vlogic" if logic_alone else "vsup"
    if logic_alone:
        head = ["lesam_ms_ctrl in stress mode, alone as kit gates",
                ".include $ROOT/build/gates/lesam_ms_ctrl.spice",
                ".include $ROOT/build/gates/lesam_ms_ctrl_cells.spice",
                ".include $ROOT/benches/harness_ms_logic.spice"]
        saved = ["i(vlogic)"]
    else:
        head = ["lesam_ms in stress mode, the four sites stressed",
                ".include $ROOT/spice/lesam_ms_ctrl.spice",
                ".include $ROOT/spice/lesam_ms.spice",
                ".include $ROOT/benches/harness_ms.spice"]
        saved = ["i(vsup)", "v(vdd)"] + [f"v(xdut.out_s{site}) v(xdut.xcore{site}.gate_s)" for site in range(SITES)]
    lines = head + ["", ".param t_clk=500n t_edge=2n", f"{supply} vdd 0 {{vdd}}"] + stress_sources()
    lines += ["", ".control", "save " + " ".join(saved), f"tran 10n {STRESS_RUN_US:g}u",
              f"let isup = -i({supply})",
              f"meas tran stress_a avg isup from={STRESS_FROM_US:g}u to={STRESS_TO_US:g}u",
              "let stress_na = 1e9*stress_a"]
    printed = ["stress_na"]
    if not logic_alone:
        lines.append(f"meas tran supply_v avg v(vdd) from={STRESS_FROM_US:g}u to={STRESS_TO_US:g}u")
        for site in range(SITES):
            lines += [f"let vsg{site}_wave = v(xdut.out_s{site}) - v(xdut.xcore{site}.gate_s)",
                      f"meas tran vsg{site} avg vsg{site}_wave from={STRESS_FROM_US:g}u to={STRESS_TO_US:g}u",
                      f"let drop{site}_mv = 1000*abs(supply_v - vsg{site})"]
        lines.append("let stress_drop_mv = max(max(drop0_mv, drop1_mv), max(drop2_mv, drop3_mv))")
        printed.append("stress_drop_mv")
    lines.append("print " + " ".join(printed))
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def stress(workdir):
    """Stress current with the logic as kit gates, added from the whole circuit with the logic in
    d_cosim and the gate netlist alone, as for a burst."""
    analog = run(workdir, "stress", stress_deck(False))
    logic = run(workdir, "stress_logic", stress_deck(True))
    check(analog, ["stress_na", "stress_drop_mv"])
    check(logic, ["stress_na"])
    return [f"analog_na = {analog['stress_na']:.6g}",
            f"logic_na = {logic['stress_na']:.6g}",
            f"stress_na = {analog['stress_na'] + logic['stress_na']:.6g}",
            f"stress_drop_mv = {analog['stress_drop_mv']:.6g}"]


def current(workdir):
    """Burst current with the logic as kit gates, added from two runs: the whole circuit with the
    logic in d_cosim, whose output buffers are kit cells, and the gate netlist alone under the same
    pins. A run of both together takes about an hour of CPU."""
    bursts = [Burst(1, length_us=100, window_us=(90, 100))]
    analog = run(workdir, "burst", deck("a burst on site 1, code 32, STRESS_EN high", bursts,
                                         stress=True, current=True))
    logic = run(workdir, "burst_logic", logic_deck("a burst on site 1, alone", bursts, stress=True))
    check(analog, ["burst_ua", "site_1", "reading_1_mv"])
    check(logic, ["burst_ua"])
    errors = int(round(analog["site_1"]) != 1)
    return [f"analog_ua = {analog['burst_ua']:.6g}",
            f"logic_ua = {logic['burst_ua']:.6g}",
            f"burst_ua = {analog['burst_ua'] + logic['burst_ua']:.6g}",
            f"site_errors = {errors}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["sites", "switch", "current", "stress"])
    args = parser.parse_args(argv)
    workdir = environment()[1]
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        lines = {"sites": sites, "switch": switch, "current": current, "stress": stress}[args.bench](workdir)
    except (AgingError, BenchError) as error:
        print(f"ms {args.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
