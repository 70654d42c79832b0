# ----------------------------------------------------------------------
# test_pending.py  Corners without a library stay on the open list
# ----------------------------------------------------------------------
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def pending_keys() -> set[str]:
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    return {line.split()[0] for line in lines if line.strip() and not line.startswith("#")}


def test_every_corner_without_lib_is_pending():
    config = tomllib.loads((ROOT / "signoff" / "iffy_effort.toml").read_text())
    bare = [corner["name"] for corner in config["corner"] if not corner.get("lib")]
    assert bare, "every corner has a lib, so the stand-in row and this test can go"
    missing = [name for name in bare if f"project:corner:{name}" not in pending_keys()]
    assert not missing, f"corners without a lib and without a pending row: {missing}"


def test_pending_rows_have_reasons():
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            assert len(line.split(None, 1)) == 2, f"row without a reason: {line!r}"
