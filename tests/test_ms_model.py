import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.lesam_model import ModelError, load_parameters  # noqa: E402
from model.lesam_ms_model import Sites, duty_shift_mv  # noqa: E402
from model.nbti import shift_v  # noqa: E402

LINEAR = load_parameters(ROOT / "tests" / "cases" / "model" / "linear.json")


def test_each_site_trimmed_to_its_own_offset():
    sites = Sites(LINEAR, [-5.0, 0.0, 2.5, 10.0])
    # gain 1 and a 1.25 mV step null the reading at 31.5 - offset / step; the centred search
    # takes the upper code of each tie
    assert sites.codes == [36, 32, 30, 24]
    for index in range(4):
        assert abs(sites.reading_mv(index, 0.0)) <= 1.25 / 2 + 1e-9


def test_site_reading_follows_its_own_shift():
    sites = Sites(LINEAR, [-5.0, 0.0, 2.5, 10.0])
    assert sites.reading_mv(2, 30.0) - sites.reading_mv(2, 0.0) == pytest.approx(30.0)
    assert sites.drift(3, 30.0)[0] == sites.single.read(30.0, 24, 10.0)[0]


def test_mux_term_known_answer_and_sign():
    sites = Sites(LINEAR, [0.0] * 4, mux_end_mv=0.2)
    assert sites.mux_mv(63) == pytest.approx(0.2)
    assert sites.mux_mv(0) == pytest.approx(-0.2)
    plain = Sites(LINEAR, [0.0] * 4)
    assert sites.reading_mv(1, 0.0) - plain.reading_mv(1, 0.0) == pytest.approx(sites.mux_mv(sites.codes[1]))


def test_duty_follows_quarter_power():
    full = duty_shift_mv(1e6, 1.0, 1.8, 0.99, 27, 4.23)
    assert full == pytest.approx(1e3 * shift_v(1e6, 1.8, 0.99, 27, 4.23))
    assert duty_shift_mv(1e6, 0.5, 1.8, 0.99, 27, 4.23) / full == pytest.approx(0.5 ** 0.25)
    # half the duty over twice the time is the same stress
    assert duty_shift_mv(2e6, 0.5, 1.8, 0.99, 27, 4.23) == pytest.approx(full)


@pytest.mark.parametrize("duty", [0.0, -0.1, 1.5])
def test_duty_outside_range_fails(duty):
    with pytest.raises(ModelError):
        duty_shift_mv(1e6, duty, 1.8, 0.99, 27, 4.23)


def test_wrong_site_count_or_index_fails():
    with pytest.raises(ModelError):
        Sites(LINEAR, [0.0] * 3)
    with pytest.raises(ModelError):
        Sites(LINEAR, [0.0] * 4).reading_mv(4, 0.0)
