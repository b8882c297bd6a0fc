import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def corners(path):
    return tomllib.loads((ROOT / path).read_text())["corner"]


def test_multi_site_corners_are_the_locked_ones():
    assert corners("benches/lesam_ms.toml") == corners("signoff/lesam.limits.toml")


def test_every_configuration_is_run_by_ci():
    script = (ROOT / ".ci" / "run").read_text()
    for path in (ROOT / "signoff").glob("*.toml"):
        if path.name.endswith(".limits.toml"):
            continue
        name = path.stem
        assert f"signoff/{name}.toml" in script or f" {name}" in script.split("for block in", 1)[1].split(";", 1)[0], name
