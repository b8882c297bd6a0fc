import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import enable  # noqa: E402
import heldcode  # noqa: E402
from aging import AgingError  # noqa: E402


def figures(last_out, last_rep, vout, vrep):
    return {"last_out_us": last_out, "last_rep_us": last_rep, "final_vout": vout, "final_vrep": vrep}


def values(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_enable_times_from_origin_and_levels():
    result = values(enable.judge([("code0", 2.0, figures(50.0, 40.0, 0.98, 1.01))]))
    assert result["valid_code0_us"] == pytest.approx(48.0)
    assert result["valid_us"] == pytest.approx(48.0)
    assert result["level_min_v"] == pytest.approx(0.98)
    assert result["level_max_v"] == pytest.approx(1.01)


@pytest.mark.parametrize("order", [1, -1])
def test_enable_worst_in_either_order(order):
    runs = [("code0", 2.0, figures(30.0, 60.0, 0.90, 1.00)), ("ramp", 19.8, figures(40.0, 45.0, 1.10, 0.95))][::order]
    result = values(enable.judge(runs))
    assert result["valid_us"] == pytest.approx(58.0)
    assert result["level_min_v"] == pytest.approx(0.90)
    assert result["level_max_v"] == pytest.approx(1.10)


def test_enable_missing_figure_fails():
    broken = figures(30.0, 60.0, 0.9, 1.0)
    del broken["final_vrep"]
    with pytest.raises(AgingError):
        enable.judge([("code0", 2.0, broken)])
    with pytest.raises(AgingError):
        enable.judge([])


@pytest.mark.parametrize("cold, hot, expected", [(1.5, -0.5, 1.5), (-0.5, 2.5, 2.5), (-2.5, 1.0, 2.5)])
def test_held_code_drift_against_27c(cold, hot, expected):
    assert heldcode.drift({0: 0.5 + cold, 27: 0.5, 70: 0.5 + hot}) == pytest.approx(expected)


def test_held_code_drift_needs_27c():
    with pytest.raises(AgingError):
        heldcode.drift({0: 1.0, 70: 2.0})
