#!/usr/bin/env python3
"""Bias start-up with its real loads, and the shunt current of each extractor at its loaded code end."""

import sys

from aging import AgingError, simulate

DECK = "benches/blocks/bias.sp"
SHUNTS = {"$PROBE_M3_S": ("OUT_S", "Y_S"), "$PROBE_M3_T": ("OUT_T", "Y_T")}


def main():
    try:
        figures = simulate(DECK, tag="bias", shunts=SHUNTS)
    except AgingError as error:
        print(f"bias: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
