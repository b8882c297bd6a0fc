#!/usr/bin/env python3
"""Trim at zero shift, then fresh enables with the stored code, a shift and READ_START.

At the typical corner the 30 mV reading starts after the analog window of the function bench,
and the analog reading is taken again once the reading has restored the code. With --held the
code is trimmed at the corner's temperature and read at 0, 27 and 70 C.
"""

import argparse
import importlib.util
import os
import sys
from pathlib import Path

from aging import AgingError, simulate

# benches/model.py shares its name with the model package, so it is loaded under another
_spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).with_name("model.py"))
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)

READ_DECK = Path("benches/digital_read.sp")
SHIFT = "30m"
SHIFT_MV = 30.0
HELD_TEMPS = (0, 27, 70)
# the short run ends 4 us after READ_DONE at the slow corner; the long one leaves 50 us to settle
SHORT = {"t_read": "5u"}
LONG = {"t_read": "102u"}
LONG_TIMES = {"tran 10n 142u": "tran 10n 262u", "at=141u": "at=261u", "from=131u to=141u": "from=251u to=261u"}


def variant(workdir, name, temp=None, long=False):
    """A copy of the read deck, run longer or at another temperature."""
    text = READ_DECK.read_text()
    if "\n.control\n" not in text:
        raise AgingError(f"{READ_DECK} has no .control section")
    if long:
        for old, new in LONG_TIMES.items():
            if old not in text:
                raise AgingError(f"{READ_DECK} has no '{old}'")
            text = text.replace(old, new)
    if temp is not None:
        text = text.replace("\n.control\n", f"\n.control\noption temp={temp}\n", 1)
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    return deck


def reading(workdir, name, code, shift, temp=None, long=False):
    params = {"code_in": code, "shift": shift, **(LONG if long else SHORT)}
    figures = simulate(variant(workdir, name, temp, long), params, tag=name)
    if figures["read_done_flag"] != 1:
        raise AgingError(f"{name}: READ_DONE not high at the end of the run")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--held", action="store_true")
    args = parser.parse_args(argv)
    workdir = Path(os.environ.get("SIGNOFF_DIR") or "build/digital")
    workdir.mkdir(parents=True, exist_ok=True)
    typical = os.environ.get("SIGNOFF_CORNER", "tt") == "tt"
    try:
        trim = simulate("benches/function_trim.sp", tag="trim")
        code = int(round(trim["code"]))
        if args.held:
            held = {temp: reading(workdir, f"read_{temp}c", code, SHIFT, temp) for temp in HELD_TEMPS}
        else:
            zero = reading(workdir, "read_zero", code, 0)
            shifted = reading(workdir, "read_30mv", code, SHIFT, long=typical)
            model = model_bench.corner_model(workdir, model_bench.corner_temp())[0]
            stored = model.trim(model.offset_mv)
            model_drift, model_range = model.read(SHIFT_MV, stored)
    except (AgingError, KeyError, model_bench.BenchError, model_bench.ModelError) as error:
        print(f"digital: {error}", file=sys.stderr)
        return 1

    print(f"stored_code = {code}")
    if args.held:
        for temp in HELD_TEMPS:
            print(f"drift_{temp}c = {held[temp]['drift']:.6g}")
            print(f"range_{temp}c = {held[temp]['range_flag']:.6g}")
        print(f"held_change_codes = {max(abs(held[t]['drift'] - held[27]['drift']) for t in HELD_TEMPS):.6g}")
        return 0
    print(f"drift_zero = {zero['drift']:.6g}")
    print(f"drift_zero_abs = {abs(zero['drift']):.6g}")
    print(f"range_zero = {zero['range_flag']:.6g}")
    print(f"drift_30mv = {shifted['drift']:.6g}")
    print(f"range_30mv = {shifted['range_flag']:.6g}")
    print(f"read_us = {shifted['read_us']:.6g}")
    print(f"model_stored_code = {stored}")
    print(f"model_drift_30mv = {model_drift}")
    print(f"model_range_30mv = {int(model_range)}")
    print(f"model_drift_error = {abs(model_drift - shifted['drift']):.6g}")
    if typical:
        print(f"analog_before_mv = {shifted['before_mv']:.6g}")
        print(f"analog_after_mv = {shifted['after_mv']:.6g}")
        print(f"keep_change_mv = {abs(shifted['after_mv'] - shifted['before_mv']):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
