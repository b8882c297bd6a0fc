"""Datasheet plots from the run folder of `signoff run signoff/lesam.toml`."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ("tt", "slow", "fast")
COLORS = {"tt": "#1f77b4", "slow": "#2ca02c", "fast": "#d62728"}
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s*$")


class PlotError(Exception):
    pass


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"no {path}")
    with path.open() as handle:
        return list(csv.DictReader(handle))


def samples(values, row, corner):
    found = [float(entry["value"]) for entry in values
             if entry["row"] == row and entry["where"].split()[0] == corner]
    if not found:
        raise PlotError(f"no {row} at {corner} in values.csv")
    return np.array(found)


def log_figures(path):
    if not path.is_file():
        raise PlotError(f"no {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"{path}: {path.stat().st_size} bytes")


# residual offset after trim

def plot_offset(values, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.4))
    before = {corner: np.abs(samples(values, "offset_untrimmed", corner)) for corner in CORNERS}
    after = {corner: np.abs(samples(values, "offset_trimmed", corner)) for corner in CORNERS}

    # bins wide enough for every sample, 0.5 mV before and 0.1 mV after trim
    top_before = np.ceil(max(map(np.max, before.values())))
    top_after = np.ceil(max(map(np.max, after.values())))
    for corner in CORNERS:
        left.hist(before[corner], bins=np.linspace(0, top_before, int(2 * top_before) + 1), histtype="step",
                  color=COLORS[corner], label=corner)
        right.hist(after[corner], bins=np.linspace(0, top_after, int(10 * top_after) + 1), histtype="step",
                   color=COLORS[corner], label=f"{corner}, worst {after[corner].max():.2f} mV")
    left.set_title("before trim", fontsize=9)
    right.set_title("after trim at the same corner (limit 6 mV)", fontsize=9)
    for axes in (left, right):
        axes.set_xlabel("|VOUT - VREP| at zero shift (mV)")
        axes.legend(fontsize=7)
    left.set_ylabel("samples")
    save(figure, path)


# settling after enable

def plot_enable(run, path, case="code32"):
    figure, (levels, difference) = plt.subplots(1, 2, figsize=(7.2, 3.4))
    for corner in CORNERS:
        wave = run / "spec" / "enable" / corner / f"enable_{case}.dat"
        if not wave.is_file():
            raise PlotError(f"no {wave}")
        data = np.loadtxt(wave, ndmin=2)
        if data.shape[1] != 4:
            raise PlotError(f"{wave}: {data.shape[1]} columns, expected 4")
        time_us = 1e6 * data[:, 0]
        levels.plot(time_us, data[:, 1], color=COLORS[corner], linewidth=1, label=f"{corner}, VOUT")
        levels.plot(time_us, data[:, 3], color=COLORS[corner], linewidth=1, linestyle="--", label=f"{corner}, VREP")
        difference.plot(time_us, 1e3 * (data[:, 1] - data[:, 3]), color=COLORS[corner], linewidth=1, label=corner)
    for axes in (levels, difference):
        axes.axvline(2.0, color="gray", linewidth=0.8)
        axes.axvspan(92.0, 102.0, color="gray", alpha=0.25, linewidth=0)
        axes.set_xlabel("time (us), EN at 2 us")
    levels.set_ylabel("V")
    levels.legend(fontsize=6, ncol=2)
    difference.set_ylim(-8, 8)
    difference.set_ylabel("VOUT - VREP (mV)")
    difference.legend(fontsize=7)
    save(figure, path)


# reading against sense shift

def read_sweep(path):
    """Reading change by corner at the shifts of `make gain-sweep`, from its CSV record."""
    if not path.is_file():
        raise PlotError(f"no {path} (make gain-sweep)")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    sweep = {}
    for entry in csv.DictReader(lines):
        try:
            sweep.setdefault(entry["corner"], []).append((float(entry["shift_mv"]), float(entry["change_mv"])))
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"{path}: unreadable line {entry}")
    missing = [corner for corner in CORNERS if corner not in sweep]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return sweep


def plot_gain(run, path, sweep_path=Path("doc/lesam_gain_sweep.csv")):
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    shift = np.linspace(0, 60, 61)
    sweep = read_sweep(sweep_path)
    for corner in CORNERS:
        model = log_figures(run / "spec" / "model" / corner / "command.log")
        gain = log_figures(run / "spec" / "gain" / corner / "command.log")
        try:
            slope, fresh, aged = model["gain"], gain["fresh_mv"], gain["aged_mv"]
        except KeyError as missing:
            raise PlotError(f"{corner}: no figure {missing}")
        axes.plot(shift, (slope - 1) * shift, color=COLORS[corner], linewidth=1,
                  label=f"{corner}, model gain {slope:.4f}")
        axes.plot(30, aged - fresh - 30, "o", color=COLORS[corner], markersize=5,
                  label=f"{corner}, transistors {(aged - fresh) / 30:.4f}")
        points = np.array(sweep[corner])
        axes.plot(points[:, 0], points[:, 1] - points[:, 0], "x", color=COLORS[corner], markersize=5,
                  label=f"{corner}, transistors, make gain-sweep")
    axes.set_xlabel("threshold shift of the sense device (mV)")
    axes.set_ylabel("reading change minus shift (mV)")
    axes.legend(fontsize=7)
    save(figure, path)


# digital reading against shift

def plot_drift(run, path):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from model.lesam_model import Lesam, ModelError, load_parameters

    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    shift = np.linspace(0, 60, 241)
    for corner in CORNERS:
        folder = run / "spec" / "digital" / corner
        digital = log_figures(folder / "command.log")
        try:
            model = Lesam(load_parameters(folder / "model_params.json"))
        except ModelError as error:
            raise PlotError(f"{corner}: {error}")
        stored = model.trim(model.offset_mv)
        drift = [model.read(value, stored)[0] for value in shift]
        axes.step(shift, drift, where="post", color=COLORS[corner], linewidth=1,
                  label=f"{corner}, model, step {model.step_mv:.3f} mV")
        try:
            points = [digital["drift_zero"], digital["drift_30mv"]]
        except KeyError as missing:
            raise PlotError(f"{corner}: no figure {missing}")
        axes.plot([0, 30], points, "o", color=COLORS[corner], markersize=5, label=f"{corner}, transistors")
    axes.set_xlabel("threshold shift of the sense device (mV)")
    axes.set_ylabel("DRIFT (codes)")
    axes.legend(fontsize=7)
    save(figure, path)


# DAC step over temperature, PTAT bias before and weighted bias after

def read_steps(path):
    """Step by corner and temperature from the CSV record of `make step-before`."""
    if not path.is_file():
        raise PlotError(f"no {path} (make step-before)")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    table = {}
    for entry in csv.DictReader(lines):
        try:
            table.setdefault(entry["corner"], {})[int(entry["temp_c"])] = float(entry["step_mv"])
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"{path}: unreadable line {entry}")
    for corner in CORNERS:
        if sorted(table.get(corner, {})) != list(TEMPS):
            raise PlotError(f"{path}: {corner} lacks a temperature")
    return table


TEMPS = (0, 27, 70)


def plot_step(run, path, before_path=Path("doc/lesam_step_before.csv")):
    before = read_steps(before_path)
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for corner in CORNERS:
        after = log_figures(run / "spec" / "step" / corner / "run.log")
        try:
            values = [after[f"step_{temp}c_mv"] for temp in TEMPS]
        except KeyError as missing:
            raise PlotError(f"{corner}: no figure {missing}")
        axes.plot(TEMPS, [before[corner][temp] for temp in TEMPS], "o--", color=COLORS[corner],
                  linewidth=1, markersize=4, label=f"{corner}, PTAT step (before)")
        axes.plot(TEMPS, values, "o-", color=COLORS[corner], linewidth=1.5, markersize=5,
                  label=f"{corner}, weighted step")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("DAC step (mV)")
    axes.legend(fontsize=7, ncol=2)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder, for example build/signoff/lesam")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    try:
        values = read_values(args.run)
        plot_offset(values, args.out / "lesam_offset.png")
        plot_enable(args.run, args.out / "lesam_enable.png")
        plot_gain(args.run, args.out / "lesam_gain.png")
        plot_drift(args.run, args.out / "lesam_drift.png")
        plot_step(args.run, args.out / "lesam_step.png")
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
