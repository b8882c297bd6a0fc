#!/usr/bin/env python3
"""Model parameters from block simulations at one corner, and the model against a transistor reading."""

import json
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from aging import AgingError, environment, print_fingers, simulate  # noqa: E402
from gain import readings  # noqa: E402
from model.lesam_model import (  # noqa: E402
    CODES, NOISE_CODES, Lesam, ModelError, check_parameters, reference_noise_densities,
)

SHIFT_MV = 30.0
I0_STEP = 0.1
POLY = re.compile(r"^onoise_total[._]r\..*\.r(body|head)$")


class BenchError(Exception):
    pass


def figure(figures, name, tag):
    if name not in figures:
        raise BenchError(f"{tag}: no figure {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise BenchError(f"{tag}: {name} is not finite")
    return value


def bias_step(bias):
    """Readings at codes 0 and 63 with the real bias, and the trim step: the corrections there are +-31.5 steps."""
    read_0 = figure(bias, "bias_read_0_mv", "bias")
    read_63 = figure(bias, "bias_read_63_mv", "bias")
    return read_0, read_63, (read_63 - read_0) / (CODES - 1)


def block_parameters(blocks, bias, noise, temp_c):
    core_slope = (figure(blocks, "out_diff_30_mv", "blocks") - figure(blocks, "out_diff_0_mv", "blocks")) / SHIFT_MV
    lpf_dc_gain = 10 ** (figure(blocks, "lpf_dc_db", "blocks") / 20)

    read_0, read_63, step_mv = bias_step(bias)
    r_t_ohm = figure(blocks, "r_t_ohm", "blocks")
    db_noise, i0_noise = reference_noise_densities(step_mv, r_t_ohm, temp_c)

    params = {
        "core_slope": core_slope,
        "core_vsg_v": figure(blocks, "core_vsg_v", "blocks"),
        "lpf_dc_gain": lpf_dc_gain,
        "lpf_corner_khz": figure(blocks, "lpf_corner_khz", "blocks"),
        "lpf_att_2mhz_db": figure(blocks, "lpf_att_2mhz_db", "blocks"),
        "offset_mv": (read_0 + read_63) / 2,
        "step_mv": step_mv,
        "dac_centring_mv": figure(blocks, "dac_64", "blocks") - figure(blocks, "dac_31", "blocks"),
        "ripple_in_mv": figure(bias, "ripple_in_mv", "bias"),
        "r_t_ohm": r_t_ohm,
        "noise_low_hz": 10.0,
        "noise_high_hz": 100e3,
        "db_noise_per_rthz": db_noise,
        "i0_noise_per_rthz": i0_noise,
        "i0_sensitivity_mv": (figure(blocks, "read_i0_up_mv", "blocks") - figure(blocks, "read_0_mv", "blocks"))
        / I0_STEP,
        "dac_fixture_mv": [figure(blocks, f"dac_{code}", "blocks") for code in range(CODES)],
    }
    for code in NOISE_CODES:
        params[f"noise_code{code}_uv"] = 1e6 * figure(noise[code], "onoise_total", f"noise code {code}")
    poly = [value for name, value in noise[32].items() if POLY.match(name)]
    if not poly:
        raise BenchError("noise code 32: no poly resistor among the noise contributions")
    params["noise_poly_uv"] = 1e6 * math.sqrt(sum(value * value for value in poly))
    read_0 = figure(blocks, "read_0_mv", "blocks")
    delta_30 = figure(blocks, "read_30_mv", "blocks") - read_0
    delta_60 = figure(blocks, "read_60_mv", "blocks") - read_0
    return params, {"delta_blocks_mv": delta_30, "bow_60mv_pct": 100 * (delta_60 / (2 * delta_30) - 1)}


def transistor_gain():
    fresh, aged = readings("gain_")
    print_fingers(aged)
    return (figure(aged, "reading_mv", "gain aged") - figure(fresh, "reading_mv", "gain fresh")) / SHIFT_MV


def report(model, gain_transistor, checks):
    p = model.params
    noise_worst, code_worst = model.worst_noise()
    lines = [
        ("gain", model.gain),
        ("gain_transistor", gain_transistor),
        ("gain_error_pct", abs(model.gain / gain_transistor - 1) * 100),
        ("delta_30mv_mv", model.gain * SHIFT_MV),
        ("delta_blocks_mv", checks["delta_blocks_mv"]),
        ("bow_60mv_pct", checks["bow_60mv_pct"]),
        ("core_vsg_v", p["core_vsg_v"]),
        ("offset_mv", model.offset_mv),
        ("step_mv", model.step_mv),
        ("step_fixture_mv", model.fixture_step_mv),
        ("span_mv", model.span_mv()),
        ("inl_worst_mv", max(abs(value) for value in model.inl_mv)),
        ("dnl_worst_mv", max(abs(model.correction_mv(code) - model.correction_mv(code + 1) - model.step_mv)
                             for code in range(CODES - 1))),
        ("centring_mv", model.centring_mv),
        ("lpf_corner_khz", p["lpf_corner_khz"]),
        ("lpf_att_2mhz_db", p["lpf_att_2mhz_db"]),
        ("ripple_in_mv", p["ripple_in_mv"]),
        ("ripple_mv", model.ripple_mv()),
    ]
    for code in NOISE_CODES:
        lines.append((f"noise_code{code}_estimate_uv", model.noise_uv(code)))
        lines.append((f"noise_reference_code{code}_estimate_uv", model.reference_noise_uv(code)))
    lines += [
        ("noise_poly_estimate_uv", p["noise_poly_uv"]),
        ("noise_estimate_uv", noise_worst),
        ("noise_worst_code", code_worst),
        ("reading_error_estimate_uv", 3 * noise_worst),
    ]
    print("* noise figures are an estimate from .noise (10 Hz to 100 kHz, VOUT - VREP), with the "
          "reference resistors' thermal noise added in quadrature; the reading error is 3 sigma")
    for name, value in lines:
        print(f"{name} = {value:.6g}")


def step_only():
    """The model's trim step alone, from the one block simulation it comes from."""
    try:
        step_mv = bias_step(simulate("benches/model_bias.sp", tag="model_bias"))[2]
    except (AgingError, BenchError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"step_mv = {step_mv:.6g}")
    return 0


def corner_model(workdir, temp_c):
    """The model at this corner, from its block simulations; its parameters go to model_params.json."""
    blocks = simulate("benches/model_blocks.sp", tag="model_blocks")
    noise = {code: simulate("benches/model_noise.sp", {"code": code}, tag=f"model_noise_{code}")
             for code in NOISE_CODES}
    bias = simulate("benches/model_bias.sp", tag="model_bias")
    params, checks = block_parameters(blocks, bias, noise, temp_c)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    return Lesam(check_parameters(params)), checks


def corner_temp():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_TEMP does not give the corner's temperature")


def main():
    if sys.argv[1:] == ["--step"]:
        return step_only()
    if sys.argv[1:]:
        print("usage: model.py [--step]", file=sys.stderr)
        return 2
    workdir = environment()[1]
    try:
        model, checks = corner_model(workdir, corner_temp())
        gain_transistor = transistor_gain()
    except (AgingError, BenchError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    report(model, gain_transistor, checks)
    return 0


if __name__ == "__main__":
    sys.exit(main())
