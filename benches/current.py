#!/usr/bin/env python3
"""Supply current of a burst with the logic as kit gates, from benches/current.sp."""

import os
import sys
from pathlib import Path

from aging import AgingError, simulate

DECK = "benches/current.sp"
FIGURES = ("burst_ua", "steady_ua", "peak_1us_ua")
# about 70 minutes at tt on one thread with every core loaded
TIMEOUT_S = 6000


def burst_run():
    return simulate(DECK, tag="current", timeout=TIMEOUT_S)


def prestart():
    """Run the burst at tt from an earlier bench of a whole signoff run of signoff/lesam.toml.

    signoff dispatches benches in the order of the rows, so the current bench starts after the 60
    trim searches and its run, the longest of the configuration, would end the whole run. The gain
    bench, which is dispatched first, calls this; the current bench then takes the kept output.
    Outside a whole run, or at another corner, nothing is run.
    """
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    whole_run = folder.parent.parent.name == "spec" and folder.parents[2].name == "lesam" \
        and folder.parents[3] == (Path.cwd() / "build" / "signoff").resolve()
    if not whole_run or os.environ.get("SIGNOFF_CORNER") != "tt":
        return
    try:
        burst_run()
    except AgingError as error:
        # the current bench reads the same run, or runs it again, and fails there
        print(f"# burst current run started early: {error}")


def main():
    try:
        figures = burst_run()
        lines = [f"{name} = {figures[name]:.6g}" for name in FIGURES]
    except AgingError as error:
        print(f"current: {error}", file=sys.stderr)
        return 1
    except KeyError as missing:
        print(f"current: no figure {missing} in the run", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
