#!/usr/bin/env python3
"""Time for VOUT and VREP to stay within 1.25 mV of final after enable, worst of four cases."""

import sys
from pathlib import Path

from aging import AgingError, param_value, simulate

DECK = "benches/enable.sp"
T_EN_US = 1e6 * param_value(Path(DECK).read_text(), "t_en")
T_RAMP_US = 20.0

# name, deck parameters, time origin in us and what it is
CASES = (
    ("code0", {"code_in": 0}, T_EN_US, "EN rising"),
    ("code32", {"code_in": 32}, T_EN_US, "EN rising"),
    ("code63", {"code_in": 63}, T_EN_US, "EN rising"),
    ("ramp", {"code_in": 32, "t_en": "1n", "t_ramp": f"{T_RAMP_US}u"}, 0.99 * T_RAMP_US, "VDD within 1% of final"),
)


def main():
    worst = None
    try:
        for name, params, origin, what in CASES:
            figures = simulate(DECK, params, tag=name)
            valid = max(figures["last_out_us"], figures["last_rep_us"]) - origin
            print(f"# {name}: timed from {what} at {origin:g} us")
            print(f"valid_{name}_us = {valid:.6g}")
            worst = valid if worst is None else max(worst, valid)
    except AgingError as error:
        print(f"enable: {error}", file=sys.stderr)
        return 1
    print(f"valid_us = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
