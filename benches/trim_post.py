#!/usr/bin/env python3
"""Trim figures from the waveforms that benches/trim.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ["vdd", "vout", "vrep", "trim_start", "done", "cmp_clk", "xu", "c0", "c1", "c2", "c3", "c4", "c5"]
SETTLED_WINDOW = 5e-6
# the comparator kicks the inputs as its clock rises, so readings are taken this far ahead of the edge
AHEAD = 100e-9
LAG_WINDOW = 5e-6
# a reading's segment lowers the null by 16 codes, and RANGE rises once the found code is 0, that is
# once the null falls below code 1: 48 - 1 codes of the centred search
READ_RANGE_CODES = 47


class TrimError(Exception):
    pass


def read_wrdata(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(COLUMNS):
        raise TrimError(f"{path}: {data.shape[1]} columns, expected {2 * len(COLUMNS)}")
    waves = {name: data[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}
    waves["time"] = data[:, 0]
    return waves


def rising_edges(time, signal, threshold):
    high = signal > threshold
    index = np.nonzero(~high[:-1] & high[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def code_at(waves, when, threshold):
    code = 0
    for bit in range(6):
        if np.interp(when, waves["time"], waves[f"c{bit}"]) > threshold:
            code |= 1 << bit
    return code


def trim_figures(waves):
    time = waves["time"]
    threshold = 0.5 * float(np.median(waves["vdd"]))
    reading = waves["vout"] - waves["vrep"]

    starts = rising_edges(time, waves["trim_start"], threshold)
    dones = rising_edges(time, waves["done"], threshold)
    strobes = rising_edges(time, waves["cmp_clk"], threshold)
    if len(starts) != 1:
        raise TrimError(f"{len(starts)} TRIM_START edges, expected 1")
    if len(dones) != 1 or dones[0] < starts[0]:
        raise TrimError("DONE did not rise once after TRIM_START")
    if len(strobes) != 6:
        raise TrimError(f"{len(strobes)} comparator strobes, expected 6")
    if time[-1] - dones[0] < SETTLED_WINDOW:
        raise TrimError("the run ends too soon after DONE to read the settled offset")

    # just before each strobe edge, the trial code and its reading
    before = strobes - AHEAD
    trial_codes = [code_at(waves, when, threshold) for when in before]
    trial_xu = [int(np.interp(when, time, waves["xu"]) > threshold) for when in before]
    trial_readings = np.interp(before, time, reading)
    lags = trial_readings - np.interp(before - LAG_WINDOW, time, reading)

    settled = time >= time[-1] - SETTLED_WINDOW
    final_code = code_at(waves, time[-1], threshold)
    final_xu = int(waves["xu"][-1] > threshold)
    final_reading = float(np.mean(reading[settled]))

    # reading = offset + (2 code - 63 - xu) step, for the DAC step of this sample
    units = np.array([2 * c - 63 - x for c, x in zip(trial_codes + [final_code], trial_xu + [final_xu])], float)
    values = np.append(trial_readings, final_reading)
    design = np.column_stack([np.ones_like(units), units])
    (offset, step), *_ = np.linalg.lstsq(design, values, rcond=None)

    figures = {
        "search_us": 1e6 * (dones[0] - starts[0]),
        "offset_before_mv": 1e3 * abs(trial_readings[0]) if trial_codes[0] == 32 and trial_xu[0] == 1 else None,
        "offset_after_mv": 1e3 * abs(final_reading),
        "code": final_code,
        "step_mv": 2e3 * step,
        "lag_max_mv": 1e3 * float(np.max(np.abs(lags))),
        "read_range_mv": 1e3 * (2 * READ_RANGE_CODES * step - offset),
    }
    if figures["offset_before_mv"] is None:
        raise TrimError(f"first trial at code {trial_codes[0]}, xu {trial_xu[0]}, expected 32 with the centring unit")
    for index, lag in enumerate(lags, 1):
        figures[f"lag{index}_mv"] = 1e3 * float(lag)
    return figures


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "trim.dat"
    try:
        figures = trim_figures(read_wrdata(path))
    except (OSError, ValueError, TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
