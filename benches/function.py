#!/usr/bin/env python3
"""Trim at zero shift, then a fresh enable with CODE_OUT carried to CODE_IN and a 30 mV shift."""

import sys

from aging import AgingError, print_fingers, simulate


def main():
    try:
        trim = simulate("benches/function_trim.sp", tag="trim")
        code = int(round(trim["code"]))
        # the gain bench's deck at the stored code, so a whole run takes the gain bench's 30 mV run
        # wherever the stored code is its 32
        read = simulate("benches/gain.sp", {"code_in": code, "shift": "30m"}, tag="read")
    except AgingError as error:
        print(f"function: {error}", file=sys.stderr)
        return 1
    print(f"stored_code = {code}")
    print(f"trim_residual_mv = {trim['residual_mv']:.6g}")
    print(f"trim_done_us = {trim['done_us']:.6g}")
    print_fingers(read)
    print(f"reading_mv = {read['reading_mv']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
