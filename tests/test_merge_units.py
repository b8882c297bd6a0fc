import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import merge_units  # noqa: E402

CELL = """* lesam_trimdac, extracted by Magic
.subckt cell VDD VSS DB G FIN
X0 g5 DB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=12
X1 g5 DB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=2.61 ps=6.58 w=3 l=12
X2 VSS DB g5 VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=12
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=119.3 ps=905.9 w=3 l=12
X4 g5 DB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=8
X5 FIN G g5 VSS sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=0.15
X6 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 l=32
X7 FIN g5 VSS sky130_fd_pr__res_high_po_0p35 l=32
Cw0 DB VSS 2.5e-15
Cw1 FIN g5 1e-16
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_units_become_one_device_with_mult():
    merged = devices(merge_units.merge(CELL))
    units = [d for d in merged if d[1:5] == ["g5", "DB", "VSS", "VSS"] and "l=12" in d]
    assert len(units) == 1
    assert "mult=3" in units[0] and "m=3" in units[0]


def test_junction_areas_are_averaged_in_either_order():
    first = devices(merge_units.merge(CELL))[0]
    swapped = CELL.replace("as=2.61", "as=TMP").replace("X0 g5 DB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87",
                                                        "X0 g5 DB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=2.61")
    swapped = swapped.replace("as=TMP", "as=0.87")
    second = devices(merge_units.merge(swapped))[0]
    assert "as=1.45" in first and "as=1.45" in second


def test_dummies_dropped_and_others_kept():
    merged = merge_units.merge(CELL)
    names = [d[0] for d in devices(merged)]
    assert "X3" not in names and "X6" not in names
    assert {"X4", "X5", "X7"} <= set(names)
    assert "Cw0 DB VSS 2.5e-15" in merged and "Cw1 FIN g5 1e-16" in merged
    assert "* 4 devices from 8 drawn, 2 of them dummies and dropped" in merged


def test_other_length_is_not_merged():
    merged = devices(merge_units.merge(CELL))
    short = [d for d in merged if "l=8" in d]
    assert len(short) == 1 and not any(p.startswith("mult=") for p in short[0])


@pytest.mark.parametrize("text", [
    "X0 a b c d nfet w=1 l=1\n",
    CELL.replace(".ends cell", ""),
    CELL.replace("l=8", "l=8 m=2"),
    CELL.replace("w=16", "w=16 =3"),
    CELL.replace("X7 FIN g5 VSS", "X7 FIN"),
])
def test_garbled_or_multiplied_input_fails(text):
    with pytest.raises(merge_units.MergeError):
        merge_units.merge(text)


def test_missing_file_fails(tmp_path):
    assert merge_units.main(["merge_units.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
