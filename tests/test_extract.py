# ----------------------------------------------------------------------
# test_extract.py  C-only extraction of the kit's layout
# ----------------------------------------------------------------------
import re
import shutil

import pytest

from conftest import ROOT, approx
from iffy_effort import extract, kit

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
BUILD = ROOT / "build"


def capacitors(text: str) -> list[tuple[str, str, float]]:
    out = []
    for line in text.splitlines():
        if line.startswith("C"):
            _, a, b, value = line.split()
            assert value.endswith("f"), line
            out.append((a, b, float(value[:-1]) * 1e-15))
    return out


def on_node(text: str, node: str) -> float:
    return sum(value for a, b, value in capacitors(text) if node in (a, b))


# ----------------------------------------------------------------------
# Extraction of the kit's layout
# ----------------------------------------------------------------------

def test_two_extractions_give_the_same_text(tmp_path):
    first = extract.extract(CELL, tmp_path / "one").path.read_text()
    second = extract.extract(CELL, tmp_path / "two").path.read_text()
    assert first == second


def test_wiring_capacitance_is_kept():
    # With the kit's magicrc alone, cthresh stays at 2 fF and this cell has
    # no capacitor at all.
    text = extract.extract(CELL, BUILD).path.read_text()
    assert len(capacitors(text)) == 21
    assert on_node(text, "Y") == approx(0.816e-15, rel=2e-3)
    assert on_node(text, "A") == approx(0.775e-15, rel=2e-3)


def test_netlist_form():
    path = extract.extract(CELL, BUILD).path
    lines = path.read_text().splitlines()
    assert lines[0].startswith(f"* {extract.GENERATOR}: {CELL} from ")
    assert lines[0].endswith(".mag, capacitance only (generated file)")
    assert f" from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/{CELL}.mag," in lines[0]
    assert lines[1] == f".subckt {CELL} " + " ".join(kit.subckt(CELL).ports)
    assert len([line for line in lines if line.startswith("X")]) == 5
    pairs = [(a, b) for a, b, _ in capacitors(path.read_text())]
    assert pairs == sorted(pairs)
    assert all(a < b for a, b in pairs)
    names = [line.split()[0] for line in lines if line.startswith("C")]
    assert names == [f"C{index}" for index in range(len(names))]
    assert "#" not in path.read_text().split("\n", 1)[1]


def test_ports_follow_the_kit_netlist():
    # Magic's port order and the kit's can differ; the kit's is written.
    text = extract.extract("lpflow_isobufsrc_4", BUILD).path.read_text()
    assert text.splitlines()[1].split()[2:] == kit.subckt("lpflow_isobufsrc_4").ports


def test_kept_while_inputs_unchanged(tmp_path, monkeypatch):
    build = tmp_path / "build"
    first = extract.extract(CELL, build)
    assert not first.edited
    faulty = first.path.read_text().replace("w=1 l=0.15", "w=1 l=0.3")
    first.path.write_text(faulty)

    # an edited netlist survives a refit
    kept = extract.extract(CELL, build)
    assert kept.edited
    assert kept.path.read_text() == faulty

    # a changed template extracts again
    text = extract.template_text()
    monkeypatch.setattr(extract, "template_text", lambda: text + "\n# changed\n")
    again = extract.extract(CELL, build)
    assert not again.edited
    assert "l=0.3" not in again.path.read_text()


def test_digest_follows_every_input(tmp_path, monkeypatch):
    layout = extract.layout_path(CELL)
    magicrc = extract.magicrc_path()
    base = extract.input_digest(layout, magicrc)

    copy = tmp_path / "copy.mag"
    copy.write_bytes(layout.read_bytes() + b"\n")
    assert extract.input_digest(copy, magicrc) != base
    rc = tmp_path / "copy.magicrc"
    rc.write_bytes(magicrc.read_bytes() + b"\n")
    assert extract.input_digest(layout, rc) != base

    monkeypatch.setattr(extract, "FORM", extract.FORM + 1)
    assert extract.input_digest(layout, magicrc) != base
    monkeypatch.setattr(extract, "magic_version", lambda: "8.3.0")
    assert extract.input_digest(layout, magicrc) != base


# ----------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------

def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        extract.extract(CELL, BUILD, "nokit")


@pytest.fixture
def small_kit(tmp_path, monkeypatch):
    """A kit holding one cell's netlist, layout and magicrc, copied from sky130A."""
    source = kit.kit_dir()
    root = tmp_path / "pdk"
    folder = root / "nokit"
    spice = folder / "libs.ref" / kit.LIBRARY / "spice"
    mag = folder / "libs.ref" / kit.LIBRARY / "mag"
    tech = folder / "libs.tech" / "magic"
    for path in (spice, mag, tech):
        path.mkdir(parents=True)
    (spice / f"{kit.LIBRARY}.spice").write_text(kit.subckt(CELL).text)
    shutil.copy(extract.layout_path(CELL), mag)
    rc = extract.magicrc_path().read_text()
    # the magicrc loads the technology through $PDK_ROOT, which now points here
    rc = rc.replace("$PDK_ROOT/sky130A/libs.tech", f"{source}/libs.tech")
    (tech / "nokit.magicrc").write_text(rc)
    monkeypatch.setenv("PDK_ROOT", str(root))
    return folder


def test_small_kit_extracts(small_kit, tmp_path):
    text = extract.extract(CELL, tmp_path / "build", "nokit").path.read_text()
    assert len(capacitors(text)) == 21


def test_missing_layout_fails(small_kit, tmp_path):
    with pytest.raises(extract.ExtractError, match="sky130_fd_sc_hd__inv_1: no layout"):
        extract.extract("inv_1", tmp_path / "build", "nokit")


def test_missing_magicrc_fails(small_kit, tmp_path):
    (small_kit / "libs.tech" / "magic" / "nokit.magicrc").unlink()
    with pytest.raises(extract.ExtractError, match="magicrc .* is missing"):
        extract.extract(CELL, tmp_path / "build", "nokit")


def test_garbled_layout_fails(small_kit, tmp_path):
    layout = small_kit / "libs.ref" / kit.LIBRARY / "mag" / f"{CELL}.mag"
    layout.write_text("magic\ntech sky130A\n<< garbled\n")
    with pytest.raises(extract.ExtractError, match=CELL):
        extract.extract(CELL, tmp_path / "build", "nokit")


def test_missing_magic_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    extract.magic_version.cache_clear()
    try:
        with pytest.raises(extract.ExtractError, match="magic is not on PATH"):
            extract.magic_version()
    finally:
        monkeypatch.undo()
        extract.magic_version.cache_clear()


MAGIC_TEXT = """* NGSPICE file created from cell.ext - technology: sky130A

.subckt sky130_fd_sc_hd__lpflow_clkinvkapwr_2 Y A KAPWR VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X1 Y A n1# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
C0 Y VPB 0.01902f
C1 n1# A 0.2f
C2 A Y 0.23318f
.ends
"""


def normalise(text: str) -> str:
    subckt = kit.subckt(CELL)
    return extract.normalise(text, subckt, extract.layout_path(CELL), "case")


def test_normalise_sorts_and_renumbers():
    lines = normalise(MAGIC_TEXT).splitlines()
    assert lines[1] == f".subckt {CELL} A KAPWR VGND VNB VPB VPWR Y"
    assert lines[3] == "X1 Y A n1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15"
    assert lines[4:] == ["C0 A Y 0.23318f", "C1 A n1 0.2f", "C2 VPB Y 0.01902f", ".ends"]


def test_normalise_is_independent_of_magic_order():
    body = MAGIC_TEXT.splitlines()
    shuffled = body[:5] + [body[7], body[5], body[6]] + body[8:]
    assert normalise("\n".join(shuffled)) == normalise(MAGIC_TEXT)


@pytest.mark.parametrize("change, message", [
    (lambda t: re.sub(r"^X.*\n", "", t, flags=re.M), "holds no device"),
    (lambda t: t.replace(" Y A KAPWR VGND VNB VPB VPWR\n", "\n"), "gives the cell no port"),
    (lambda t: t.replace(" Y A KAPWR", " Y A KAPWR2"), "has ports"),
    (lambda t: t.replace(".ends\n", ""), "has no .ends"),
    (lambda t: t.replace("C1 n1# A 0.2f", "R1 n1# A 10"), "does not read"),
    (lambda t: t.replace("C1 n1# A 0.2f", "C1 n1 A 0.2f"), "differ only by a trailing"),
    (lambda t: "", "holds 0 subcircuits"),
])
def test_normalise_refuses(change, message):
    with pytest.raises(extract.ExtractError, match=message):
        normalise(change(MAGIC_TEXT))
