import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trim_post  # noqa: E402

VDD = 1.8
STEP = 0.625e-3


def search(offset, start=45e-6):
    """Waveforms of an ideal search that finds the code nearest to -offset."""
    time = np.arange(0, 155e-6, 10e-9)
    codes = np.full_like(time, 32.0)
    xu = np.zeros_like(time)
    cmp_clk = np.zeros_like(time)
    result = 0
    for step in range(6):
        bit = 1 << (5 - step)
        begin = start + step * 16e-6
        trial = result | bit
        window = time >= begin
        codes[window] = trial
        xu[window] = 1
        strobe = begin + 15e-6
        cmp_clk[(time >= strobe) & (time < strobe + 0.5e-6)] = VDD
        if offset + (2 * trial - 63 - 1) * STEP <= 0:
            result = trial
    done_time = start + 6 * 16e-6 + 1.5e-6
    finished = time >= done_time
    codes[finished] = result
    xu[finished] = 0
    reading = offset + (2 * codes - 63 - xu) * STEP
    waves = {"time": time, "vdd": np.full_like(time, VDD), "vout": 1.0 + reading / 2, "vrep": 1.0 - reading / 2,
             "trim_start": np.where(time >= start, VDD, 0.0), "done": np.where(finished, VDD, 0.0),
             "cmp_clk": cmp_clk, "xu": xu * VDD}
    for bit in range(6):
        waves[f"c{bit}"] = ((codes.astype(int) >> bit) & 1) * VDD
    return waves, result


def test_known_search():
    waves, code = search(offset=-10.2e-3)
    figures = trim_post.trim_figures(waves)
    assert code == 40
    assert figures["code"] == 40
    assert figures["search_us"] == pytest.approx(97.5, abs=0.02)
    assert figures["offset_before_mv"] == pytest.approx(10.2, abs=1e-6)
    assert figures["offset_after_mv"] == pytest.approx(abs(-10.2 + 17 * 0.625), abs=1e-6)
    assert figures["step_mv"] == pytest.approx(1.25, rel=1e-6)
    assert figures["lag_max_mv"] < 1e-6


def test_offset_sign_is_magnitude_both_ways():
    plus = trim_post.trim_figures(search(offset=7.0e-3)[0])
    minus = trim_post.trim_figures(search(offset=-7.0e-3)[0])
    assert plus["offset_before_mv"] == pytest.approx(7.0, abs=1e-6)
    assert minus["offset_before_mv"] == pytest.approx(7.0, abs=1e-6)


def test_lag_at_a_strobe_is_seen():
    waves, _ = search(offset=3.0e-3)
    time = waves["time"]
    begin = 45e-6 + 16e-6
    tail = np.where(time >= begin, 2.0e-3 * np.exp(-(time - begin) / 5e-6), 0.0)
    waves["vout"] = waves["vout"] + tail
    figures = trim_post.trim_figures(waves)
    expected = 2.0 * (np.exp(-14.9 / 5) - np.exp(-9.9 / 5))
    assert figures["lag2_mv"] == pytest.approx(expected, abs=2e-3)
    assert figures["lag_max_mv"] == pytest.approx(abs(expected), abs=2e-3)
    assert abs(figures["lag1_mv"]) < 1e-6


def test_kickback_at_the_strobe_edge_is_not_read():
    waves, _ = search(offset=-4.0e-3)
    edges = trim_post.rising_edges(waves["time"], waves["cmp_clk"], VDD / 2)
    kicked = np.zeros_like(waves["time"], dtype=bool)
    for edge in edges:
        kicked |= (waves["time"] >= edge - 20e-9) & (waves["time"] < edge + 0.4e-6)
    waves["vout"] = waves["vout"] - np.where(kicked, 30e-3, 0.0)
    figures = trim_post.trim_figures(waves)
    assert figures["offset_before_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["lag_max_mv"] < 1e-6


def test_search_time_from_the_start_edge():
    waves, _ = search(offset=1e-3, start=50e-6)
    assert trim_post.trim_figures(waves)["search_us"] == pytest.approx(97.5, abs=0.02)


def test_missing_strobe_fails():
    waves, _ = search(offset=1e-3)
    waves["cmp_clk"][waves["time"] > 120e-6] = 0
    with pytest.raises(trim_post.TrimError, match="strobes"):
        trim_post.trim_figures(waves)


def test_no_done_fails():
    waves, _ = search(offset=1e-3)
    waves["done"][:] = 0
    with pytest.raises(trim_post.TrimError, match="DONE"):
        trim_post.trim_figures(waves)


def write(waves, path):
    columns = []
    for name in trim_post.COLUMNS:
        columns += [waves["time"], waves[name]]
    np.savetxt(path, np.column_stack(columns))


def test_script_reads_wrdata_and_prints(tmp_path):
    write(search(offset=-10.2e-3)[0], tmp_path / "trim.dat")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "trim_post.py")], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    assert "offset_before_mv = 10.2" in result.stdout


def test_script_fails_without_data(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "trim_post.py")], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 1


def test_script_fails_on_garbled_data(tmp_path):
    (tmp_path / "trim.dat").write_text("0 1 2\nthree four\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "trim_post.py")], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
