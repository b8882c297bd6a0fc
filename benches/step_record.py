#!/usr/bin/env python3
"""The DAC step at 0, 27 and 70 C of each corner, from the folder of a `step` run, as a CSV record.

usage: step_record.py RUN_DIR OUT.csv LABEL
"""

import re
import sys
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
TEMPS = (0, 27, 70)
FIGURE = re.compile(r"^step_(\d+)c_mv = ([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s*$")


def steps(log):
    if not log.is_file():
        raise ValueError(f"no {log}")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[int(match.group(1))] = float(match.group(2))
    missing = [temp for temp in TEMPS if temp not in found]
    if missing:
        raise ValueError(f"{log}: no step at {', '.join(f'{temp} C' for temp in missing)}")
    return found


def main(argv):
    if len(argv) != 3:
        print(__doc__.splitlines()[-1], file=sys.stderr)
        return 2
    run, out, label = Path(argv[0]), Path(argv[1]), argv[2]
    try:
        table = {corner: steps(run / "spec" / "step" / corner / "run.log") for corner in CORNERS}
    except ValueError as error:
        print(f"step_record: {error}", file=sys.stderr)
        return 1
    lines = [f"# written by benches/step_record.py from the step bench of {label}, schematic bias, extracted DAC",
             "corner,temp_c,step_mv"]
    lines += [f"{corner},{temp},{table[corner][temp]:.5g}" for corner in CORNERS for temp in TEMPS]
    out.write_text("\n".join(lines) + "\n")
    print(f"{out}: {len(CORNERS) * len(TEMPS)} steps")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
