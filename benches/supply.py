#!/usr/bin/env python3
"""Reading change from 1.62 V to 1.98 V at a 30 mV shift, codes 0 and 63, one run a point."""

import sys

from aging import AgingError, print_fingers, simulate

SUPPLIES = (1.62, 1.98)
CODES = (0, 63)


def main():
    worst = None
    try:
        for code in CODES:
            readings = []
            for supply in SUPPLIES:
                figures = simulate("benches/supply.sp", {"vdd": supply, "code_in": code},
                                   tag=f"code{code}_{supply:.2f}v")
                if abs(figures["supply_v"] - supply) > 1e-3:
                    raise AgingError(f"run at {supply} V saw a supply of {figures['supply_v']} V")
                readings.append(figures["reading_mv"])
                print(f"reading_code{code}_{int(round(supply * 100))}_mv = {figures['reading_mv']:.6g}")
            change = abs(readings[1] - readings[0])
            print(f"change_code{code}_mv = {change:.6g}")
            worst = change if worst is None else max(worst, change)
        print_fingers(figures)
    except AgingError as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    print(f"reading_change_mv = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
