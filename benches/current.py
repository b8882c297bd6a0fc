#!/usr/bin/env python3
"""Supply current of a burst with the logic as kit gates, from benches/current.sp."""

import os
import sys
from pathlib import Path

from aging import AgingError, report, reuse_folder, simulate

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
    store = reuse_folder(Path(os.environ.get("SIGNOFF_DIR", ".")))
    whole_run = store is not None and store.parent.parent == (Path.cwd() / "build" / "signoff" / "lesam").resolve()
    if not whole_run or os.environ.get("SIGNOFF_CORNER") != "tt":
        return
    try:
        burst_run()
    except AgingError as error:
        # the current bench reads the same run, or runs it again, and fails there
        print(f"# burst current run started early: {error}")


def main():
    return report("current", burst_run, FIGURES)

if __name__ == "__main__":
    sys.exit(main())
