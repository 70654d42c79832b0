# ----------------------------------------------------------------------
# test_pending.py  Corners without a library stay on the open list
# ----------------------------------------------------------------------
import shutil
import subprocess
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


# ----------------------------------------------------------------------
# Printing step of .ci/run
# ----------------------------------------------------------------------
def print_pending(path: Path) -> subprocess.CompletedProcess:
    return subprocess.run(["bash", str(ROOT / ".ci" / "print_pending"), str(path)],
                          capture_output=True, text=True)


def test_ci_prints_through_the_script():
    assert "bash .ci/print_pending signoff/pending" in (ROOT / ".ci" / "run").read_text()


def test_empty_list_prints_and_goes_on(tmp_path):
    # grep exits 1 on no match, which ended the run under pipefail
    copy = tmp_path / "pending"
    comments = [line for line in (ROOT / "signoff" / "pending").read_text().splitlines()
                if line.startswith("#") or not line.strip()]
    copy.write_text("\n".join(comments) + "\n")
    run = print_pending(copy)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == f"{copy} is empty"


def test_rows_are_printed(tmp_path):
    copy = tmp_path / "pending"
    shutil.copy(ROOT / "signoff" / "pending", copy)
    run = print_pending(copy)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == [line for line in copy.read_text().splitlines()
                                       if line.strip() and not line.startswith("#")]


def test_missing_list_fails(tmp_path):
    run = print_pending(tmp_path / "absent")
    assert run.returncode != 0
    assert "missing" in run.stdout + run.stderr


# ----------------------------------------------------------------------
# Configuration that measures every written corner
# ----------------------------------------------------------------------
def test_corners_configuration_matches_the_main_one():
    main = tomllib.loads((ROOT / "signoff" / "iffy_effort.toml").read_text())
    corners = tomllib.loads((ROOT / "signoff" / "iffy_effort_corners.toml").read_text())
    for table in ("kind", "kit", "library", "spice", "models"):
        assert corners[table] == main[table], f"the two configurations differ in {table}"
    named = {corner["name"]: corner for corner in corners["corner"]}
    assert set(named) == {corner["name"] for corner in main["corner"]}
    for corner in main["corner"]:
        assert named[corner["name"]]["lib"] == [f"build/lib/{corner['name']}/iffy_effort_{corner['name']}.lib"]
        for key in ("process", "vdd", "temp"):
            assert named[corner["name"]][key] == corner[key]
