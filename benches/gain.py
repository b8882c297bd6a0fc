#!/usr/bin/env python3
"""Reading change for a 30 mV sense shift, from two runs at one code."""

import sys

from aging import AgingError, print_fingers, simulate
from current import prestart


def readings(prefix=""):
    """Figures of the unshifted and the 30 mV run, each in an ngspice process of its own."""
    fresh = simulate("benches/gain.sp", {"shift": 0}, tag=f"{prefix}fresh")
    aged = simulate("benches/gain.sp", {"shift": "30m"}, tag=f"{prefix}aged")
    return fresh, aged


def main():
    prestart()
    try:
        fresh, aged = readings()
    except AgingError as error:
        print(f"gain: {error}", file=sys.stderr)
        return 1
    print_fingers(aged)
    print(f"fresh_mv = {fresh['reading_mv']:.6g}")
    print(f"aged_mv = {aged['reading_mv']:.6g}")
    print(f"delta_mv = {aged['reading_mv'] - fresh['reading_mv']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
