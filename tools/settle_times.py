# ----------------------------------------------------------------------
# settle_times.py  Measured settling times against the lumped windows
# ----------------------------------------------------------------------
"""Settling time of every lumped point of a full fit, against its window.

Reruns the first lumped deck of every arc that a fit left in BUILD/runs
with four times its windows and a measure of the time at which each
output enters the settling band (SETTLE_TOLERANCE of its rail) for the
last time. It prints, per corner, how many points the windows of
benches.settle_wait would have sent to a retry, the worst ratio of the
settling time to that window and to the delay plus SETTLE_TAIL slews,
and the least ratio of measured to expected output slew, which sets how
much coarser than STEPS_PER_EDGE a step can be.
"""
from __future__ import annotations

import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from iffy_effort import benches, flow, kit, measure  # noqa: E402

STRETCH = 4.0           # windows of the rerun, against the fit's
STEPS_PER_WINDOW = 500  # least step of the rerun is its window over this

_ALTER = re.compile(r"^alter @vrel\[pwl\] = \[ (.*) \]$")
_TRAN = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$")
_SLEW = re.compile(r"^meas tran s(\d+)_(rise|fall) trig v\(out\d+\) val=(\S+) \w+=1 targ v\(out\d+\) val=(\S+)")
_ECHO = re.compile(r'^echo "iffy (\S+) s(\d+)_(rise|fall) ')
_RESULT = re.compile(r"^iffy (\S+) (q\d+_\w+) (\S+)$", re.MULTILINE)


class SettleError(Exception):
    pass


def stretched(text: str, vout: float) -> str:
    """The deck with longer windows and a band-entry measure after each slew measure."""
    out = []
    edge_end = None
    for line in text.splitlines():
        match = _ALTER.match(line)
        if match:
            edge_end = float(match.group(1).split()[-2])
        match = _TRAN.match(line)
        if match:
            if edge_end is None:
                raise SettleError(f"tran line before any driver edge: {line!r}")
            step, stop = float(match.group(1)), float(match.group(2))
            wait = stop - 5e-12 - edge_end
            step = max(step, STRETCH * wait / STEPS_PER_WINDOW)
            line = f"tran {step:.6g} {edge_end + STRETCH * wait + 5e-12:.6g} 0 {step:.6g}"
        out.append(line)
        match = _SLEW.match(line)
        if match:
            state, edge = match.group(1), match.group(2)
            level = (1 - benches.SETTLE_TOLERANCE) * vout if edge == "rise" else benches.SETTLE_TOLERANCE * vout
            out.append(f"meas tran q{state}_{edge} when v(out{state})={level:.6g} {edge}=LAST")
            out.append(f"let qq{state}_{edge} = q{state}_{edge} - {edge_end:.9g}")
        match = _ECHO.match(line)
        if match:
            point, state, edge = match.groups()
            out.append(f'echo "iffy {point} q{state}_{edge} $&qq{state}_{edge}"')
    return "\n".join(out) + "\n"


def settle_times(deck: Path, folder: Path, vout: float) -> dict[str, float]:
    """Latest band entry after the input edge's end, per point, from a stretched rerun."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    text = stretched(deck.read_text(), vout)
    # includes are relative to the fit's own run folder
    text = re.sub(r'^\.include "(?!/)', f'.include "{deck.parent.resolve()}/', text, flags=re.MULTILINE)
    (folder / "deck.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    if run.returncode != 0:
        raise SettleError(f"{folder / 'deck.sp'}: ngspice exited with {run.returncode}")
    times: dict[str, float] = {}
    for point, name, value in _RESULT.findall(run.stdout):
        try:
            number = float(value)
        except ValueError:
            raise SettleError(f"{folder / 'deck.sp'}: point {point} {name} did not enter its band ({value})")
        times[point] = max(times.get(point, number), number)
    if not times:
        raise SettleError(f"{folder / 'deck.sp'}: no band entry was measured")
    return times


def corner_figures(build: Path, corner: str, jobs: int) -> dict:
    model = json.loads((build / "fit" / corner / "model.json").read_text())
    conventions = kit.read_conventions(corner)
    views = kit.read_cells(corner, list(model["cells"]))
    tasks = []
    for name, cell in model["cells"].items():
        for arc in cell["arcs"]:
            spec = f"{arc['related']}-{arc['output']}"
            deck = build / "runs" / corner / name / spec / "deck.sp"
            if not deck.is_file():
                raise SettleError(f"{deck} is missing; run the full fit into {build} first")
            vout = benches.swing(views[name], conventions, arc["output"])
            tasks.append((name, arc, deck, build / "settle" / corner / name / spec, vout))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        times = list(pool.map(lambda task: settle_times(task[2], task[3], task[4]), tasks))

    figures = {"points": 0, "retries": 0, "worst_window": 0.0, "worst_tail": 0.0, "least_slew": float("inf")}
    for (name, arc, _, _, _), measured in zip(tasks, times):
        rows = measure.read_rows(build / "measure" / corner / f"{name}.csv")
        spec = f"{arc['related']}-{arc['output']}"
        expect = flow.expected_output(arc["arc_steady_delay"], arc["arc_steady_slew"], arc["cin"])
        domain = {key: arc[key] for key in ("knots", "effort_knots", "cin", "fitted_h", "heldout_h",
                                            "load_top", "slew_top")}
        for point, _ in flow.domain_points(domain):
            mine = [row for row in rows if row["context"] == "lumped" and row["arc"] == spec
                    and abs(row["t_in"] - point.slew) <= 1e-9 * point.slew
                    and abs(row["load"] - point.load) <= 1e-9 * point.load]
            if len(mine) != 2 or point.id not in measured:
                raise SettleError(f"{corner} {name} {spec} point {point.id}: no measured row or settling time")
            need = measured[point.id]
            window = benches.settle_wait(point, conventions, expect)
            delay = max(row["delay"] for row in mine)
            slew = max(row["slew"] for row in mine)
            figures["points"] += 1
            figures["retries"] += need > window
            figures["worst_window"] = max(figures["worst_window"], need / window)
            figures["worst_tail"] = max(figures["worst_tail"], need / (delay + benches.SETTLE_TAIL * slew))
            figures["least_slew"] = min(figures["least_slew"], slew / expect(point.slew, point.load)[1])
    return figures


def main(argv: list[str] | None = None) -> int:
    top = argparse.ArgumentParser(prog="settle_times.py")
    top.add_argument("build", type=Path, help="build folder of a full fit")
    top.add_argument("--corners", default="tt,ss,ff")
    top.add_argument("--jobs", type=int, default=3)
    args = top.parse_args(argv)
    try:
        print("| corner | points | sent to a retry | worst settling time / window | "
              f"worst settling time / (delay + {benches.SETTLE_TAIL:g} slews) | least measured / expected slew |")
        print("|---|---|---|---|---|---|")
        for corner in args.corners.split(","):
            f = corner_figures(args.build, corner, args.jobs)
            print(f"| {corner} | {f['points']} | {f['retries']} | {f['worst_window']:.2f} | {f['worst_tail']:.2f} | "
                  f"{f['least_slew']:.2f} |")
    except (SettleError, OSError, benches.BenchError, flow.FlowError, kit.KitError, measure.MeasureError) as error:
        print(f"settle_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
