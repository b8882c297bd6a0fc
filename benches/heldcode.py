#!/usr/bin/env python3
"""Zero reading with the code held: trim at the corner's temperature, then read unshifted at 0, 27 and 70 C."""

import os
import sys
from pathlib import Path

from aging import AgingError, simulate

READ_DECK = Path("benches/gain.sp")
READ_TEMPS = (0, 27, 70)


def deck_at(temp, workdir):
    """A copy of the read deck whose analysis runs at another temperature."""
    text = READ_DECK.read_text()
    if "\n.control\n" not in text:
        raise AgingError(f"{READ_DECK} has no .control section")
    deck = workdir / f"read_{temp}c.sp"
    deck.write_text(text.replace("\n.control\n", f"\n.control\noption temp={temp}\n", 1))
    return deck


def drift(zero):
    """Largest change of the zero reading against 27 C, magnitude."""
    if 27 not in zero or len(zero) < 2:
        raise AgingError("the held-code readings need 27 C and another temperature")
    return max(abs(reading - zero[27]) for reading in zero.values())


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or "build/aging")
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        trim = simulate("benches/function_trim.sp", tag="trim")
        code = int(round(trim["code"]))
        readings = {temp: simulate(deck_at(temp, workdir), {"code_in": code, "shift": 0}, tag=f"read_{temp}c")
                    for temp in READ_TEMPS}
        zero = {temp: figures["reading_mv"] for temp, figures in readings.items()}
        zero_drift = drift(zero)
    except (AgingError, KeyError) as error:
        print(f"heldcode: {error}", file=sys.stderr)
        return 1
    print(f"stored_code = {code}")
    print(f"trim_residual_mv = {trim['residual_mv']:.6g}")
    for temp in READ_TEMPS:
        print(f"zero_{temp}c_mv = {zero[temp]:.6g}")
    print(f"zero_drift_mv = {zero_drift:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
