import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from model import heldcode_drift  # noqa: E402
from model.lesam_model import Lesam, ModelError, load_parameters, reference_noise_densities  # noqa: E402
from model.nbti import NbtiError, shift_v  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


@pytest.fixture
def linear():
    return Lesam(load_parameters(CASES / "linear.json"))


def test_reading_known_answer(linear):
    assert linear.gain == pytest.approx(1.0)
    assert linear.reading_mv(30.0, 32) == pytest.approx(40.925)
    assert linear.reading_mv(0.0, 0) == pytest.approx(10.3 - 31.5 * 1.25)
    assert linear.span_mv() == pytest.approx(78.75)


def test_fixture_scaled_to_real_step(linear):
    assert linear.fixture_step_mv == pytest.approx(1.0)
    assert linear.centring_mv == pytest.approx(-0.625)
    assert linear.reading_mv(0.0, 31, centring=True) - linear.reading_mv(0.0, 31) == pytest.approx(-0.625)


def test_bowed_dac_raises_mid_codes():
    model = Lesam(load_parameters(CASES / "bowed.json"))
    expected = 0.2 * 1.25 * (1 - (0.5 / 31.5) ** 2)
    assert model.inl_mv[0] == pytest.approx(0.0, abs=1e-12)
    assert model.inl_mv[63] == pytest.approx(0.0, abs=1e-12)
    assert model.reading_mv(0.0, 32, offset_mv=0.0) == pytest.approx(0.625 + expected)


@pytest.mark.parametrize("offset, code", [(10.3, 23), (-10.3, 40), (0.3, 31), (-0.3, 32)])
def test_search_finds_nearest_code(linear, offset, code):
    assert linear.trim(offset) == code
    assert abs(linear.reading_mv(0.0, code, offset_mv=offset)) <= 1.25 / 2


def test_search_follows_comparator_offset(linear):
    assert linear.trim(10.3, comparator_offset_mv=1.0) == 22


def test_ripple_known_answer(linear):
    assert linear.ripple_mv() == pytest.approx(0.02)


def test_noise_adds_reference_at_code_ends(linear):
    reference = 31.5 * 1.25e-3 * 1e-6 * math.sqrt(1e5) * 1e6
    assert linear.reference_noise_uv(0) == pytest.approx(reference)
    assert linear.noise_uv(0) == pytest.approx(math.hypot(80.0, reference))
    assert linear.noise_uv(32) == pytest.approx(60.0, abs=0.01)
    assert linear.worst_noise()[1] in (0, 63)
    with pytest.raises(ModelError):
        linear.noise_uv(17)


def test_reference_densities_known_answer():
    db, i0 = reference_noise_densities(1.25, 33000.0, 27.0)
    assert db == pytest.approx(1.2078e-6, rel=1e-3)
    assert i0 == pytest.approx(3.2571e-6, rel=1e-3)


@pytest.mark.parametrize("name", ["missing_step.json", "garbled_attenuation.json", "short_dac.json", "truncated.json",
                                  "no_such_file.json"])
def test_bad_parameters_fail(name):
    with pytest.raises(ModelError):
        load_parameters(CASES / name)


def test_non_finite_parameter_fails():
    raw = json.loads((CASES / "linear.json").read_text())
    raw["step_mv"] = float("nan")
    with pytest.raises(ModelError):
        Lesam(raw)


def block_figures():
    blocks = {"out_diff_0_mv": 0.0, "out_diff_30_mv": 30.12, "read_0_mv": 0.64, "read_30_mv": 30.72, "read_60_mv": 61.0,
              "read_i0_up_mv": 0.64, "lpf_dc_db": 0.0, "lpf_corner_khz": 107.7, "lpf_att_2mhz_db": 33.8,
              "core_vsg_v": 0.947, "r_t_ohm": 32800.0, "dac_64": -1.29}
    blocks.update({f"dac_{code}": 1.29 * (code - 31.5) for code in range(64)})
    bias = {"bias_read_0_mv": -38.1, "bias_read_63_mv": 38.1, "ripple_in_mv": 0.52}
    noise = {code: {"onoise_total": 80e-6, "onoise_total_r.xlpfs.xr1.rbody": 11e-6} for code in (0, 32, 63)}
    return blocks, bias, noise


def test_bench_parameters_from_figures():
    blocks, bias, noise = block_figures()
    params, checks = bench.block_parameters(blocks, bias, noise, 27.0)
    model = Lesam(params)
    assert model.gain == pytest.approx(1.004)
    assert model.step_mv == pytest.approx(76.2 / 63)
    assert params["noise_poly_uv"] == pytest.approx(11.0)
    assert checks["delta_blocks_mv"] == pytest.approx(30.08)
    assert checks["bow_60mv_pct"] == pytest.approx(100 * (60.36 / 60.16 - 1))


@pytest.mark.parametrize("where, name", [("blocks", "lpf_att_2mhz_db"), ("bias", "bias_read_63_mv"), ("blocks", "dac_40")])
def test_bench_missing_figure_fails(where, name):
    blocks, bias, noise = block_figures()
    del {"blocks": blocks, "bias": bias}[where][name]
    with pytest.raises(bench.BenchError):
        bench.block_parameters(blocks, bias, noise, 27.0)


def test_bench_garbled_figure_fails():
    blocks, bias, noise = block_figures()
    bias["ripple_in_mv"] = float("nan")
    with pytest.raises(bench.BenchError):
        bench.block_parameters(blocks, bias, noise, 27.0)


def test_bench_needs_poly_noise():
    blocks, bias, noise = block_figures()
    del noise[32]["onoise_total_r.xlpfs.xr1.rbody"]
    with pytest.raises(bench.BenchError):
        bench.block_parameters(blocks, bias, noise, 27.0)


def test_nbti_quarter_power_law():
    early = shift_v(1e4, 1.8, 0.95, 27.0, 4.23)
    assert shift_v(16e4, 1.8, 0.95, 27.0, 4.23) == pytest.approx(2 * early)
    assert shift_v(1e4, 1.98, 0.95, 27.0, 4.23) > early
    assert shift_v(1e4, 1.8, 0.95, 70.0, 4.23) > early


def test_nbti_known_answer():
    # written out in SI units: 65 nm PTM constants, 4.1 nm oxide, |Vth| 0.7 V, 300 K, one hour at 1.8 V
    assert 1e3 * shift_v(3600.0, 1.8, 0.7, 26.85, 4.1) == pytest.approx(9.651, rel=2e-3)


def test_nbti_rejects_no_overdrive():
    with pytest.raises(NbtiError):
        shift_v(1.0, 0.9, 0.95, 27.0, 4.23)


def test_held_code_drift_known_answer(linear):
    law = heldcode_drift.step_law((CASES / "step_bench.log").read_text())
    codes, result = heldcode_drift.drift(linear, law, numpy.array([10.3, -10.3]))
    assert codes == [23, 40]
    hot = result[70][1]
    assert hot[0] == pytest.approx(-10.625 * (1.362 / 1.209 - 1))
    assert hot[1] == pytest.approx(10.625 * (1.362 / 1.209 - 1))
    cold = result[0][1]
    assert cold[0] == pytest.approx(-10.625 * (1.114 / 1.209 - 1))
    assert result[27][1] == pytest.approx([0.0, 0.0])


def test_held_code_needs_every_step():
    with pytest.raises(ModelError):
        heldcode_drift.step_law((CASES / "step_bench_no_hot.log").read_text())
    with pytest.raises(ModelError):
        heldcode_drift.step_ratio({0: 1.1, 27: 1.2, 70: 1.35}, 85)


def test_bias_step_spans_63_steps_in_either_direction():
    assert bench.bias_step({"bias_read_0_mv": -38.0, "bias_read_63_mv": 37.6})[2] == pytest.approx(75.6 / 63)
    assert bench.bias_step({"bias_read_0_mv": 37.6, "bias_read_63_mv": -38.0})[2] == pytest.approx(-75.6 / 63)


def test_bias_step_without_a_reading_fails():
    with pytest.raises(bench.BenchError):
        bench.bias_step({"bias_read_0_mv": -38.0})
    with pytest.raises(bench.BenchError):
        bench.bias_step({"bias_read_0_mv": -38.0, "bias_read_63_mv": float("nan")})


@pytest.mark.parametrize("shift, drift, clipped", [(0.0, 0, False), (30.0, 24, False), (-10.0, -8, False),
                                                   (60.0, 39, True), (-40.0, -24, True)])
def test_reading_drift_and_range(linear, shift, drift, clipped):
    stored = linear.trim(10.3)
    assert stored == 23
    assert linear.read(shift, stored) == (drift, clipped)


def test_reading_drift_follows_stored_code(linear):
    assert linear.read(30.0, 25) == (26, False)


def test_held_code_digital_reading_known_answer(linear):
    law = heldcode_drift.step_law((CASES / "step_bench.log").read_text())
    offsets = numpy.array([10.3, -10.3])
    codes, _ = heldcode_drift.drift(linear, law, offsets)
    readings = heldcode_drift.digital(linear, law, offsets, codes)
    assert list(readings[27][0]) == [0, 0]
    assert list(readings[27][1]) == [24, 24]
    # at 70 C the step is 1.25 * 1.362 / 1.209 = 1.408 mV, so 30 mV reads as 21.3 steps
    assert readings[70][1][0] == 20
    assert readings[70][0][0] == -1
