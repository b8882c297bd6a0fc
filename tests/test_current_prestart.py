import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import current  # noqa: E402
from aging import AgingError  # noqa: E402


@pytest.fixture
def calls(monkeypatch):
    made = []
    monkeypatch.setattr(current, "burst_run", lambda: made.append(1) or {})
    return made


def place(tmp_path, monkeypatch, folder, corner):
    (tmp_path / folder).mkdir(parents=True)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / folder))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)


def test_whole_run_at_tt_starts_the_burst(tmp_path, monkeypatch, calls):
    place(tmp_path, monkeypatch, "build/signoff/lesam/spec/gain/tt", "tt")
    current.prestart()
    assert calls == [1]


@pytest.mark.parametrize("folder, corner", [
    ("build/signoff/lesam/spec/gain/slow", "slow"),
    ("build/signoff/lesam.sim.gain/spec/gain/tt", "tt"),
    ("build/core_only/spec/gain/tt", "tt"),
    ("build/signoff/lesam/faults/drift_sign/run/spec/gain/tt", "tt"),
])
def test_other_runs_start_nothing(tmp_path, monkeypatch, calls, folder, corner):
    place(tmp_path, monkeypatch, folder, corner)
    current.prestart()
    assert calls == []


def test_failed_early_run_leaves_the_gain_bench_running(tmp_path, monkeypatch, capsys):
    place(tmp_path, monkeypatch, "build/signoff/lesam/spec/gain/tt", "tt")

    def fail():
        raise AgingError("current: simulation failed")

    monkeypatch.setattr(current, "burst_run", fail)
    current.prestart()
    assert "simulation failed" in capsys.readouterr().out
