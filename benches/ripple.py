#!/usr/bin/env python3
"""Output ripple in a burst at mid code with no shift, from the gain bench's unshifted run."""

import sys

from aging import AgingError, simulate


def main():
    try:
        figures = simulate("benches/gain.sp", {"shift": 0}, tag="fresh")
        lines = [f"{name} = {figures[name]:.6g}" for name in ("vout_pp_mv", "vrep_pp_mv")]
    except AgingError as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1
    except KeyError as missing:
        print(f"ripple: no figure {missing} in the run", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
