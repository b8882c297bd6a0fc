import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ms  # noqa: E402


def points(line):
    body = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [(float(time.rstrip("u")), value) for time, value in zip(body[::2], body[1::2])]


def source(lines, pin):
    return next(line for line in lines if line.startswith(f"v{pin} "))


def test_bursts_follow_each_other_with_a_gap():
    bursts = [ms.Burst(2, length_us=50), ms.Burst(0, auto=True, length_us=100)]
    assert ms.starts(bursts) == [2.0, 55.0]
    en = points(source(ms.sources(bursts, stress=False), "en"))
    assert en == [(0.0, "0"), (2.0, "0"), (2.002, "{vdd}"), (52.0, "{vdd}"), (52.002, "0"),
                  (55.0, "0"), (55.002, "{vdd}"), (155.0, "{vdd}"), (155.002, "0")]


def test_host_pins_change_while_en_is_low():
    bursts = [ms.Burst(2, code=33, length_us=50), ms.Burst(1, code=32, length_us=50)]
    lines = ms.sources(bursts, stress=True)
    # site 2 then site 1: SITE1 falls and SITE0 rises a microsecond ahead of the second EN
    assert points(source(lines, "site1")) == [(0.0, "0"), (1.0, "0"), (1.002, "{vdd}"), (54.0, "{vdd}"), (54.002, "0")]
    assert points(source(lines, "site0")) == [(0.0, "0"), (54.0, "0"), (54.002, "{vdd}")]
    # code 33 sets bit 0, code 32 clears it; bit 5 stays set
    assert points(source(lines, "cin0"))[-1] == (54.002, "0")
    assert points(source(lines, "cin5")) == [(0.0, "0"), (1.0, "0"), (1.002, "{vdd}")]
    assert points(source(lines, "stress")) == [(0.0, "{vdd}")]


def test_read_deck_shifts_the_read_site_only():
    trim = ms.deck("t", [ms.Burst(2, trim_at_us=3, length_us=145)])
    read = ms.deck("r", [ms.Burst(2, window_us=(62, 72), read_at_us=72, length_us=171)], stress=True, shift_site=2)
    assert "*@age shift" not in trim
    assert "*@age shift 30m xcore2" in read
    assert read.index("*@age shift") < read.index("\ntran ")


@pytest.mark.parametrize("seed, site", [("1", 0), ("2", 1), ("4", 3), ("5", 0), ("", 0)])
def test_sample_takes_the_sites_in_turn(monkeypatch, seed, site):
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    assert ms.sample_site() == site


def test_garbled_seed_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "three")
    with pytest.raises(ms.BenchError):
        ms.sample_site()


def fake_runs(monkeypatch, results):
    calls = []

    def run(workdir, name, text):
        calls.append((name, text))
        return dict(results[name])
    monkeypatch.setattr(ms, "run", run)
    return calls


TRIM = {"code_1": 29, "done_1": 1, "done_1_us": 136.1, "residual_1_mv": -0.6, "site_1": 1}
READ = {"reading_1_mv": 29.5, "valid_1_us": 49.8, "drift_1": 24, "read_done_1": 1, "range_1": 0, "site_1": 1}


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_sites_known_answer(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_SEED", "2")
    calls = fake_runs(monkeypatch, {"trim": TRIM, "read": READ})
    result = figures(ms.sites(tmp_path))
    assert result["site"] == 1 and result["stored_code"] == 29
    assert result["trim_residual_mv"] == pytest.approx(0.6)
    # the aged reading less the signed reading after trim, both at code 29
    assert result["gain_mv"] == pytest.approx(30.1)
    assert result["site_errors"] == 0
    assert "pwl(0u 0 1u 0 1.002u {vdd})" in source(calls[1][1].splitlines(), "cin0")


def test_sites_counts_a_wrong_site_and_a_missing_done(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_SEED", "2")
    fake_runs(monkeypatch, {"trim": dict(TRIM, done_1=0), "read": dict(READ, site_1=3)})
    assert figures(ms.sites(tmp_path))["site_errors"] == 2


def test_sites_missing_figure_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    broken = {name: value for name, value in READ.items() if name != "drift_1"}
    fake_runs(monkeypatch, {"trim": dict(TRIM, site_1=0), "read": broken})
    with pytest.raises(ms.BenchError):
        ms.sites(tmp_path)


def test_currents_add_the_logic_alone(monkeypatch, tmp_path):
    fake_runs(monkeypatch, {"burst": {"burst_ua": 9.0, "site_1": 1, "reading_1_mv": 0.6},
                            "burst_logic": {"burst_ua": 1.5},
                            "stress": {"stress_na": 140.0, "stress_drop_mv": 0.3},
                            "stress_logic": {"stress_na": 20.0}})
    assert figures(ms.current(tmp_path))["burst_ua"] == pytest.approx(10.5)
    assert figures(ms.stress(tmp_path))["stress_na"] == pytest.approx(160.0)


def test_switch_counts_site_errors_both_ways(monkeypatch, tmp_path):
    base = {"valid_2_us": 49.0, "reading_2_mv": 0.6, "out_level_v": 0.93, "rep_level_v": 0.94}
    fake_runs(monkeypatch, {"switch": dict(base, site_1=2, site_2=3)})
    result = figures(ms.switch(tmp_path))
    assert result["site_errors"] == 0
    assert result["level_min_v"] == pytest.approx(0.93) and result["level_max_v"] == pytest.approx(0.94)
    fake_runs(monkeypatch, {"switch": dict(base, site_1=3, site_2=2)})
    assert figures(ms.switch(tmp_path))["site_errors"] == 2
