# ----------------------------------------------------------------------
# test_axes.py  Shared load axis of an output pin
# ----------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from iffy_effort import fit, flow
from iffy_effort.benches import ArcSpec
from conftest import approx


def two_arc_setup():
    arcs = [ArcSpec("isobufsrc", "A", "X", "positive_unate", [{"SLEEP": 0}]),
            ArcSpec("isobufsrc", "SLEEP", "X", "negative_unate", [{"A": 1}])]
    return SimpleNamespace(arcs=arcs, enable_arcs=[])


@pytest.mark.parametrize("cin", [{"A": 2.375e-15, "SLEEP": 8.68e-15}, {"A": 8.68e-15, "SLEEP": 2.375e-15}])
def test_output_axis_reaches_largest_fanout_8_load(cin):
    tops = flow.output_tops(two_arc_setup(), cin)
    assert tops == {"X": approx(8 * 8.68e-15)}


def test_every_arc_of_an_output_covers_the_shared_axis():
    cin = {"A": 2.375e-15, "SLEEP": 8.68e-15}
    setup = two_arc_setup()
    tops = flow.output_tops(setup, cin)
    for arc in setup.arcs:
        domain = flow.arc_domain(arc, [1e-11, 2e-11], cin[arc.related], tops[arc.output])
        loads = [h * cin[arc.related] for h in domain["fitted_h"]]
        assert loads[0] == approx(fit.LOAD_FLOOR)
        assert loads[-1] == approx(8 * 8.68e-15)
    small = flow.arc_domain(setup.arcs[0], [1e-11, 2e-11], cin["A"], tops["X"])
    assert small["fitted_h"][-1] == approx(8 * 8.68 / 2.375)
    assert 16.0 in small["fitted_h"]
