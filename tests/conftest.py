# ----------------------------------------------------------------------
# conftest.py  Shared fit of the CI sample
# ----------------------------------------------------------------------
import json
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from iffy_effort import measure  # noqa: E402  (after the path of this tree)

CORNER = "tt"
CORNERS = ("tt", "ss", "ff")      # the fit of the CI job, as make main runs it


def iffy(*args: str, env: dict | None = None, wait: bool = True):
    """The command line of this tree, run in its root."""
    command = [sys.executable, "-m", "iffy_effort", *args]
    env = {**(os.environ if env is None else env), "PYTHONPATH": str(ROOT / "src")}
    if not wait:
        return subprocess.Popen(command, cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                text=True)
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)


def approx(expected, rel: float = 1e-6, abs: float = 0.0):
    # pytest.approx adds an absolute 1e-12 unless told otherwise, which is a
    # whole picosecond or femtofarad on figures kept in SI units.
    return pytest.approx(expected, rel=rel, abs=abs)
SAMPLE = "tests/cases/ci_sample.txt"
COMMITTED = "tests/cases/committed.txt"
TOLERANCE = 1e-9


@dataclass
class FitRun:
    build: Path
    model: dict
    summary: str
    rows: dict[str, list[dict]]     # cell -> rows of its measurement table
    corners: dict[str, dict]        # corner -> its model.json, tt among them

    def arc(self, cell: str) -> dict:
        return self.model["cells"][cell]["arcs"][0]

    def measured(self, cell: str, edge: str, h: float, slew: float, role: str = "fit",
                 context: str = "lumped") -> dict:
        found = [row for row in self.rows[cell]
                 if row["context"] == context and row["edge"] == edge and row["role"] == role
                 and abs(row["h"] - h) <= TOLERANCE * h and abs(row["t_in"] - slew) <= TOLERANCE * slew]
        assert len(found) == 1, f"{cell} {edge}: {len(found)} {context} {role} rows at h = {h}, slew = {slew}"
        return found[0]


@pytest.fixture(scope="session")
def fitted() -> FitRun:
    # The fit is cached in build/cache, so after make main it costs a few seconds.
    # the package of this tree, also in a copy that signoff plants a fault in
    environment = {**os.environ, "PYTHONPATH": str(ROOT / "src")}
    # the fit of make main
    run = subprocess.run([sys.executable, "-m", "iffy_effort", "fit", "--cells", SAMPLE, "--committed", COMMITTED,
                          "--corners", ",".join(CORNERS)], cwd=ROOT, capture_output=True, text=True, env=environment)
    assert run.returncode == 0, f"fit of {SAMPLE} failed:\n{run.stdout}\n{run.stderr}"

    build = ROOT / "build"
    folder = build / "fit" / CORNER
    model = json.loads((folder / "model.json").read_text())
    summary = (folder / "summary.txt").read_text()
    cells = [line.strip() for line in (ROOT / SAMPLE).read_text().splitlines() if line.strip()]
    rows = {cell: measure.read_rows(build / "measure" / CORNER / f"{cell}.csv") for cell in cells}
    corners = {corner: json.loads((build / "fit" / corner / "model.json").read_text()) for corner in CORNERS}
    return FitRun(build, model, summary, rows, corners)


@pytest.fixture(scope="session")
def compared(fitted) -> subprocess.CompletedProcess:
    """iffy-effort compare on the fit of make main, once a session (it runs sta on every chain of
    the written libraries)."""
    emitted = [iffy("emit-lib", "--corner", corner, "-o", "build/") for corner in CORNERS]
    for run in emitted:
        assert run.returncode == 0, run.stderr
    run = iffy("compare", "--corners", ",".join(CORNERS))
    assert run.returncode == 0, run.stderr
    return run
