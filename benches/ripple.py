#!/usr/bin/env python3
"""Output ripple in a burst at mid code with no shift, from the gain bench's unshifted run."""

import sys

from aging import report, simulate


def main():
    return report("ripple", lambda: simulate("benches/gain.sp", {"shift": 0}, tag="fresh"), ("vout_pp_mv", "vrep_pp_mv"))

if __name__ == "__main__":
    sys.exit(main())
