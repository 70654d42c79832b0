#!/usr/bin/env python3
# ----------------------------------------------------------------------
# driver_waveform.py  Driver waveform from a fanout-4 chain of inv_1
# ----------------------------------------------------------------------
"""Measure the edges at the third stage input of a 5-stage fanout-4 chain of
inv_1, normalise each to its own slew and 50 % crossing, average rise and
fall, and write the shape that every bench drives its inputs with."""
from __future__ import annotations

import argparse
from pathlib import Path

from iffy_effort import benches, chain, kit, spice
from iffy_effort.benches import ArcSpec

CELL = "sky130_fd_sc_hd__inv_1"
NODE = "f4_s2/A"
LEVELS = (0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.99)
SLEW = 80e-12
WINDOW = 1.5e-9


def measure_lines(vdd: float) -> tuple[str, list[str]]:
    lines = []
    names = []
    for index, level in enumerate(LEVELS):
        for edge, volts in (("rise", level * vdd), ("fall", (1 - level) * vdd)):
            name = f"w{edge[0]}{index}"
            lines.append(f"meas tran {name} when v({NODE})={volts:.6g} {edge}=1")
            lines.append(f'echo "iffy wave {name} $&{name}"')
            names.append(name)
    return "\n".join(lines) + "\n", names


def shape(values: dict[str, float]) -> list[tuple[float, float]]:
    middle = LEVELS.index(0.5)
    low, high = LEVELS.index(0.2), LEVELS.index(0.8)
    times = []
    for edge in "rf":
        crossing = [values[f"w{edge}{index}"] for index in range(len(LEVELS))]
        slew = crossing[high] - crossing[low]
        times.append([(t - crossing[middle]) / slew for t in crossing])
    mean = [0.5 * (rise + fall) for rise, fall in zip(*times)]

    # straight tails to the rails, as long as the last measured step
    first = mean[0] - (mean[1] - mean[0])
    last = mean[-1] + (mean[-1] - mean[-2])
    return [(first, 0.0), *zip(mean, LEVELS), (last, 1.0)]


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("-o", "--out", type=Path, default=Path("src/iffy_effort/templates") / benches.WAVEFORM)
    args = parser.parse_args()

    corner = args.corner
    conventions = kit.read_conventions(corner)
    view = kit.read_cells(corner, [CELL])[CELL]
    copy = kit.copy_netlist(CELL, args.build)
    subckt = kit.subckt(CELL, path=copy.path)
    folder = args.build / "tools" / "driver_waveform" / corner
    header = (benches.header_own(kit.CORNERS[corner][1], kit.model_lib_path(), conventions.temperature)
              + "\n" + benches.include(copy.path, folder / "run"))
    arc = ArcSpec(CELL, "A", "Y", "negative_unate", [{}])
    chains = chain.prepare("driver_waveform", folder, kit.liberty_path(corner), conventions, view, subckt, arc,
                           [4], 5, [SLEW], header, WINDOW, chain.model_line(kit.CORNERS[corner][1],
                                                                            kit.model_lib_path()))
    deck = chains.job.deck(chains.job.points, 0)
    deck.may_fail = False
    lines, names = measure_lines(conventions.voltage_map["VPWR"])
    deck.text = deck.text.replace('echo "iffy done"', lines + 'echo "iffy done"')
    deck.measures["wave"] = names
    result = spice.run_deck(deck, None)
    points = shape(result.values["wave"])

    text = ["* driver waveform of every imposed input edge, written by tools/driver_waveform.py",
            f"* from {NODE} of a 5-stage fanout-4 chain of {CELL} at {corner}, {SLEW * 1e12:.0f} ps input,",
            "* rise and fall averaged; time in slews from the 50 % crossing, share of the transition"]
    text += [f"{time:8.4f}  {share:.2f}" for time, share in points]
    args.out.write_text("\n".join(text) + "\n")
    print("waveform = [" + ", ".join(f"[{time:.4f}, {share:.2f}]" for time, share in points) + "]")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
