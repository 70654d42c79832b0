# ----------------------------------------------------------------------
# cli.py  iffy-effort command line
# ----------------------------------------------------------------------
from __future__ import annotations

import argparse
import json
import shlex
import sys
import time
from pathlib import Path

from . import (benches, cause, chain, checkgate, checkgrid, coefficients, constraints, compare, emit, extract, findings, fit, flow, heldout,
               histograms, kit,
               liberty, logic, measure, medians, plots, predict, sources, spice, wholechain)

ERRORS = (benches.BenchError, cause.CauseError, chain.ChainError, checkgate.GateError, checkgrid.GridError,
          coefficients.CoefficientError, constraints.ConstraintError,
          compare.CompareError, emit.EmitError,
          extract.ExtractError, fit.FitError, flow.FlowError, heldout.HeldoutError, histograms.HistogramError,
          kit.KitError,
          liberty.LibertyError, logic.LogicError, measure.MeasureError, medians.MedianError,
          plots.PlotError, predict.PredictError, sources.SourcesError, spice.SpiceError, wholechain.WholeChainError,
          findings.FindingError)
NOT_BUILT: tuple[str, ...] = ()


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="iffy-effort")
    top.add_argument("--build", type=Path, default=Path("build"), help="build folder (default build)")
    top.add_argument("--kit", default=None, help="kit under $PDK_ROOT (default $PDK, else sky130A)")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("fit", help="characterise and fit cells")
    command.add_argument("--cells", type=Path, required=True, help="file with one cell per line")
    command.add_argument("--corners", default="tt", help="comma-separated corners (tt, ss, ff)")
    command.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: cores)")
    command.add_argument("--netlists", choices=flow.NETLISTS, default="extracted",
                         help="C-only extraction of the kit's layout (default), or the kit's plain netlists")
    command.add_argument("--committed", type=Path, default=None,
                         help="file of cells written from their committed fits instead of characterised")

    command = commands.add_parser("coefficients", help="characterise cells and commit their fits")
    command.add_argument("--cells", type=Path, required=True)
    command.add_argument("--corners", default="tt")
    command.add_argument("--jobs", type=int, default=None)

    command = commands.add_parser("emit-lib", help="write the Liberty of one corner")
    command.add_argument("--corner", required=True)
    command.add_argument("-o", "--out", type=Path, default=Path("build"))

    command = commands.add_parser("heldout", help="held-out points afresh, under signoff")
    command.add_argument("--cell", required=True)
    command.add_argument("--jobs", type=int, default=None)

    command = commands.add_parser("checkgate", help="quarter points of the written check tables afresh, under signoff")
    command.add_argument("--cell", required=True)
    command.add_argument("--corners", required=True, help="the corners that the gate's [[spec]] rows judge, a,b")
    command.add_argument("--jobs", type=int, default=None)

    command = commands.add_parser("chain", help="one chain of like cells: ngspice, model and report_dcalc")
    command.add_argument("cell")
    command.add_argument("--stages", type=int, default=5)
    command.add_argument("--fanout", type=int, default=4)
    command.add_argument("--corner", default="tt")
    command.add_argument("--slew", type=float, default=wholechain.DEFAULT_SLEW * 1e12,
                         help="input slew of the first stage in ps (default 50)")
    command.add_argument("--jobs", type=int, default=None)

    command = commands.add_parser("wholechain", help="whole-chain error afresh, under signoff")
    command.add_argument("--cell", required=True)
    command.add_argument("--against", choices=("model", "sta", "both"), required=True)
    command.add_argument("--jobs", type=int, default=None)

    command = commands.add_parser("cause", help="corner ratios of the kit tables, legacy and combined models")
    command.add_argument("--corners", default="tt,ss,ff", help="comma-separated corners, tt among them")
    command.add_argument("--cells", type=Path, default=None, help="file with one cell per line (default: the seven)")
    command.add_argument("--jobs", type=int, default=None)
    command.add_argument("-o", "--out", type=Path, default=Path("reports/kit_corners.md"))

    command = commands.add_parser("medians", help="kit median of every written corner, from the corners run")
    command.add_argument("--corners", default="tt,ss,ff", help="comma-separated corners")
    command.add_argument("--report", type=Path, default=emit.CORNERS_REPORT,
                         help=f"report.json of signoff's corners run (default {emit.CORNERS_REPORT})")

    command = commands.add_parser("histograms", help="error histograms of held-out points, whole chains and kit tables")
    command.add_argument("--corners", default="tt,ss,ff", help="comma-separated corners")
    command.add_argument("-o", "--out", type=Path, default=Path("build/plots"), help="folder of the pictures and CSVs")
    command.add_argument("--report", type=Path, default=None,
                         help="also write the per-cell kit errors here (reports/kit_errors.md)")
    command.add_argument("--corners-report", type=Path, default=emit.CORNERS_REPORT,
                         help=f"report.json of signoff's corners run (default {emit.CORNERS_REPORT})")

    command = commands.add_parser("compare", help="corner ratios of tau·g and tau·p against their library medians, "
                                                  "and every chain stage from four sources")
    command.add_argument("--corners", default="tt,ss,ff", help="comma-separated corners, tt among them")
    command.add_argument("--report", type=Path, default=None,
                         help="also write this report, with the whole-chain view of every cell at tt (runs ngspice)")
    command.add_argument("--jobs", type=int, default=None)

    command = commands.add_parser("findings", help="every disagreement as a finding, ranked worst first")
    command.add_argument("--corners", default="tt,ss,ff", help="comma-separated corners of the fit's findings")
    command.add_argument("--kind", choices=findings.KINDS, default=None,
                         help="one kind only; its inputs must then be there")
    command.add_argument("--cell", default=None, help="cells whose name holds this")
    command.add_argument("--corner", default=None, help="one corner, alone or in a corner pair")
    command.add_argument("--all", action="store_true", help="list the findings that are not resolved too")
    command.add_argument("--report", type=Path, default=None, help="also write the report here (reports/findings.md)")

    for name in NOT_BUILT:
        command = commands.add_parser(name, help="not built yet")
        command.add_argument("rest", nargs=argparse.REMAINDER)
    return top


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    args = parser().parse_args(argv)
    if args.command in NOT_BUILT:
        print(f"iffy-effort {args.command}: not built yet", file=sys.stderr)
        return 2
    try:
        if args.command == "fit":
            corners = [c.strip() for c in args.corners.split(",") if c.strip()]
            committed = flow.read_cell_list(args.committed) if args.committed else []
            flow.characterise(flow.read_cell_list(args.cells), corners, args.build, args.jobs, args.kit,
                              args.netlists, committed)
            for corner in corners:
                print((args.build / "fit" / corner / "summary.txt").read_text(), end="")
            return 0
        if args.command == "coefficients":
            corners = [c.strip() for c in args.corners.split(",") if c.strip()]
            cells = flow.read_cell_list(args.cells)
            made = flow.characterise(list(dict.fromkeys([flow.REFERENCE_CELL, *cells])), corners, args.build,
                                     args.jobs, args.kit)
            command = coefficients.COMMAND.format(cells=args.cells, corners=args.corners)
            for corner in corners:
                for path in coefficients.write(made[corner], cells, command):
                    print(f"wrote {path}")
            return 0
        if args.command == "emit-lib":
            command = "iffy-effort " + " ".join(shlex.quote(a) for a in argv)
            def status_of(library: Path, body: str) -> str:
                return emit.corner_status(args.corner, library=library, body=body)
            path, left_out, status = emit.emit(args.build, args.corner, args.out, command, args.kit, status_of)
            print(f"wrote {path}")
            for line in left_out:
                print(f"left out {line}")
            print(f"corner {args.corner}: {status}")
            return 0
        if args.command == "medians":
            corners = [c.strip() for c in args.corners.split(",") if c.strip()]
            print(medians.table(medians.judge(corners, args.report, build=args.build)), end="")
            return 0
        if args.command == "histograms":
            corners = [c.strip() for c in args.corners.split(",") if c.strip()]
            text, written = histograms.run(corners, args.build, args.out, report=args.corners_report)
            print(text, end="")
            if args.report is not None:
                args.report.parent.mkdir(parents=True, exist_ok=True)
                args.report.write_text(text)
                written.append(args.report)
            for path in written:
                print(f"wrote {path}")
            return 0
        if args.command == "compare":
            corners = [c.strip() for c in args.corners.split(",") if c.strip()]
            rows, left_out = compare.ratios(compare.load_fits(args.build, corners), corners, args.kit)
            folder = args.build / "compare"
            compare.write_csv(rows, folder / "sensitivity.csv")
            (folder / "left_out.json").write_text(json.dumps(
                [{"source": source, "context": context, "reason": reason}
                 for (source, context), reason in left_out.items()], indent=1) + "\n")
            compare.plot(rows, folder / "sensitivity.png")
            print(compare.table(rows, left_out), end="")
            print(f"wrote {folder / 'sensitivity.csv'} and {folder / 'sensitivity.png'}")

            stages, stages_left_out = sources.table_rows(args.build, corners, args.kit)
            sources.write_csv(stages, folder / "sources.csv")
            (folder / "sources_left_out.json").write_text(json.dumps(stages_left_out, indent=1) + "\n")
            written = sources.draw(stages, corners, folder)
            print()
            for quantity in sources.QUANTITIES:
                print(sources.summary_table(sources.summarise(stages, quantity)))
            for key, reason in sorted(stages_left_out.items()):
                print(f"left out: {key}: {reason}")
            print(f"wrote {folder / 'sources.csv'}, " + ", ".join(str(path) for path in written))
            if args.report is not None:
                chains = {}
                for name in sorted({row["cell"] for row in stages if row["corner"] == "tt"}):
                    chains[name] = wholechain.session(name, wholechain.STAGES, wholechain.FANOUT, "tt", 20e-12,
                                                      args.build, args.jobs, args.kit)
                command = "iffy-effort compare --corners " + ",".join(corners) + f" --report {args.report}"
                args.report.parent.mkdir(parents=True, exist_ok=True)
                args.report.write_text(sources.report(corners, stages, stages_left_out, chains, command,
                                                      histograms.commit()))
                print(f"wrote {args.report}")
            return 0
        if args.command == "findings":
            corners = [c.strip() for c in args.corners.split(",") if c.strip()]
            kinds = [args.kind] if args.kind else list(findings.KINDS)
            items, not_run = findings.gather(args.build, corners, kinds, args.build / "cause" / "kit_corners.json",
                                             strict=args.kind is not None)
            path = args.build / "findings.json"
            findings.write_json(items, not_run, path)
            print(findings.table(findings.select(items, None, args.cell, args.corner), not_run, args.all), end="")
            print(f"wrote {path}")
            if args.report is not None:
                command = "iffy-effort " + " ".join(shlex.quote(a) for a in argv)
                args.report.parent.mkdir(parents=True, exist_ok=True)
                args.report.write_text(findings.report(items, not_run, command, histograms.commit()))
                print(f"wrote {args.report}")
            return 0
        if args.command == "heldout":
            return heldout.from_environment(args.cell, args.build, args.jobs)
        if args.command == "checkgate":
            return checkgate.from_environment(args.cell, args.build, args.jobs,
                                              [c.strip() for c in args.corners.split(",") if c.strip()])
        if args.command == "chain":
            lines, _ = wholechain.session(args.cell, args.stages, args.fanout, args.corner, args.slew * 1e-12,
                                       args.build, args.jobs, args.kit)
            print("\n".join(lines))
            return 0
        if args.command == "wholechain":
            return wholechain.from_environment(args.cell, args.against, args.build, args.jobs)
        if args.command == "cause":
            corners = [c.strip() for c in args.corners.split(",") if c.strip()]
            cells = flow.read_cell_list(args.cells) if args.cells else list(cause.CELLS)
            command = "iffy-effort " + " ".join(shlex.quote(a) for a in argv)
            start = time.monotonic()
            rows = cause.run(cells, corners, args.build, args.jobs, args.kit)
            seconds = time.monotonic() - start
            args.out.parent.mkdir(parents=True, exist_ok=True)
            args.out.write_text(cause.report(rows, cause.check_corners(corners), command))
            record = args.build / "cause" / "kit_corners.json"
            cause.write_record(rows, record)
            print(f"wrote {args.out} and {record} ({seconds:.0f} s)")
            return 0
    except ERRORS as error:
        print(f"iffy-effort {args.command}: {error}", file=sys.stderr)
        return 1
    return 2


if __name__ == "__main__":
    sys.exit(main())
