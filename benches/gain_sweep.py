#!/usr/bin/env python3
"""Reading change at sense shifts of 10, 20, 45 and 60 mV, and the record of several corners' runs.

As a bench (no arguments) it runs benches/gain.sp unshifted and at each shift, each in an ngspice
process of its own. With --record RUN OUT it gathers the figures of every corner in the run folder
RUN into the CSV file OUT.
"""

import argparse
import csv
import re
import sys
from pathlib import Path

SHIFTS_MV = (10, 20, 45, 60)
CORNERS = ("tt", "slow", "fast")
FIGURE = re.compile(r"^\s*(change_\d+_mv)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s*$")


class RecordError(Exception):
    pass


def bench():
    from aging import AgingError, simulate

    try:
        fresh = simulate("benches/gain.sp", {"shift": 0}, tag="fresh")["reading_mv"]
        for shift in SHIFTS_MV:
            aged = simulate("benches/gain.sp", {"shift": f"{shift}m"}, tag=f"shift{shift}")["reading_mv"]
            print(f"change_{shift}_mv = {aged - fresh:.6g}")
    except (AgingError, KeyError) as error:
        print(f"gain_sweep: {error}", file=sys.stderr)
        return 1
    return 0


def corner_changes(log_text, corner):
    figures = {match.group(1): float(match.group(2)) for match in map(FIGURE.match, log_text.splitlines()) if match}
    missing = [shift for shift in SHIFTS_MV if f"change_{shift}_mv" not in figures]
    if missing:
        raise RecordError(f"{corner}: no change at {', '.join(map(str, missing))} mV")
    return [figures[f"change_{shift}_mv"] for shift in SHIFTS_MV]


def record(run, out):
    rows = []
    for corner in CORNERS:
        log = run / "spec" / "gain_sweep" / corner / "command.log"
        if not log.is_file():
            raise RecordError(f"no {log}")
        for shift, change in zip(SHIFTS_MV, corner_changes(log.read_text(), corner)):
            rows.append({"corner": corner, "shift_mv": shift, "change_mv": f"{change:.6g}"})
    with out.open("w", newline="") as handle:
        handle.write(f"# written by benches/gain_sweep.py --record from {run}, transistors (make gain-sweep)\n")
        writer = csv.DictWriter(handle, fieldnames=["corner", "shift_mv", "change_mv"])
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--record", nargs=2, type=Path, metavar=("RUN", "OUT"))
    args = parser.parse_args(argv)
    if not args.record:
        return bench()
    try:
        record(*args.record)
    except (OSError, RecordError) as error:
        print(f"gain_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
