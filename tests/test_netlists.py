"""Instance names in the built netlists: SPICE keeps one device of a repeated name and says nothing."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlists"


def repeated(text):
    """(subckt, name) for each instance name met twice in one subcircuit, case folded."""
    found = []
    scope, seen = "", set()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] in "*+":
            continue
        head = words[0].lower()
        if head == ".subckt":
            scope, seen = words[1], set()
        elif head == ".ends":
            scope, seen = "", set()
        elif not head.startswith("."):
            if head in seen:
                found.append((scope, words[0]))
            seen.add(head)
    return found


def test_case_found():
    assert repeated((CASES / "duplicate.spice").read_text()) == [("one", "xm1")]


NETLISTS = sorted((ROOT / "build" / "xschem").glob("*.spice")) + sorted((ROOT / "spice").glob("*.spice"))


def test_netlists_built():
    names = {path.stem for path in NETLISTS}
    assert {"lesam_bias", "lesam_trimdac", "lesam", "lesam_ctrl"} <= names


@pytest.mark.parametrize("path", NETLISTS, ids=lambda path: path.name)
def test_no_repeated_names(path):
    assert repeated(path.read_text()) == []
