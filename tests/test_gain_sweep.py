import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import gain_sweep  # noqa: E402

LOG = "change_10_mv = 10.01\nchange_20_mv = 20.02\nchange_45_mv = 45.09\nchange_60_mv = 60.15\n"


def write_run(root, logs):
    for corner, text in logs.items():
        folder = root / "spec" / "gain_sweep" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)


def test_record_keeps_each_corner_and_shift(tmp_path):
    write_run(tmp_path, {"tt": LOG, "slow": LOG.replace("60.15", "59.70"), "fast": LOG})
    out = tmp_path / "sweep.csv"
    gain_sweep.record(tmp_path, out)
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# written by benches/gain_sweep.py")
    assert "slow,60,59.7" in lines and "tt,10,10.01" in lines and len(lines) == 2 + 12


def test_missing_shift_fails():
    with pytest.raises(gain_sweep.RecordError, match="45"):
        gain_sweep.corner_changes(LOG.replace("change_45_mv = 45.09\n", ""), "tt")


def test_garbled_figure_fails():
    with pytest.raises(gain_sweep.RecordError):
        gain_sweep.corner_changes(LOG.replace("20.02", "twenty"), "tt")


def test_missing_corner_fails(tmp_path):
    write_run(tmp_path, {"tt": LOG, "fast": LOG})
    with pytest.raises(gain_sweep.RecordError, match="slow"):
        gain_sweep.record(tmp_path, tmp_path / "sweep.csv")
