# ----------------------------------------------------------------------
# extract.py  C-only extraction of the kit's cell layouts
# ----------------------------------------------------------------------
from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
from functools import lru_cache
from importlib import resources
from pathlib import Path

from . import kit

MAGIC = "magic"
TEMPLATE = "extract.tcl"
DONE = "iffy-extract done"
GENERATOR = "iffy-effort extract"
FORM = 2                # of the written netlist; raise it when normalise() writes another text

_CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
_DEVICE = re.compile(r"^[XM]\S*\s", re.I)


class ExtractError(Exception):
    pass


# ----------------------------------------------------------------------
# Inputs of one extraction
# ----------------------------------------------------------------------

def layout_path(cell: str, kit_name: str | None = None) -> Path:
    name = kit.full_name(cell)
    path = kit.kit_dir(kit_name) / "libs.ref" / kit.LIBRARY / "mag" / f"{name}.mag"
    if not path.is_file():
        raise ExtractError(f"{name}: no layout {path}")
    return path


def magicrc_path(kit_name: str | None = None) -> Path:
    folder = kit.kit_dir(kit_name)
    path = folder / "libs.tech" / "magic" / f"{folder.name}.magicrc"
    if not path.is_file():
        raise ExtractError(f"the kit's magicrc {path} is missing")
    return path


def template_text() -> str:
    return resources.files("iffy_effort").joinpath("templates", TEMPLATE).read_text()


@lru_cache(maxsize=None)
def magic_version() -> str:
    if shutil.which(MAGIC) is None:
        raise ExtractError(f"{MAGIC} is not on PATH")
    run = subprocess.run([MAGIC, "--version"], capture_output=True, text=True)
    version = run.stdout.strip()
    if run.returncode != 0 or not re.fullmatch(r"\d+\.\d+\.\d+", version):
        raise ExtractError(f"cannot read the version of {MAGIC}: {(run.stdout + run.stderr)[:200]!r}")
    return version


def input_digest(layout: Path, magicrc: Path) -> str:
    digest = hashlib.sha256()
    parts = (layout.read_bytes(), template_text().encode(), magicrc.read_bytes(), magic_version().encode(),
             str(FORM).encode())
    for part in parts:
        digest.update(hashlib.sha256(part).hexdigest().encode())
    return digest.hexdigest()


# ----------------------------------------------------------------------
# Magic's netlist in a stable form
# ----------------------------------------------------------------------
# Magic writes the capacitor lines in a different order on every run, so
# they are sorted by node pair and renumbered. Node names lose Magic's
# trailing '#', as in the extraction that signoff simulates.

def node(name: str) -> str:
    return name[:-1] if name.endswith("#") else name


def portable(path: Path) -> str:
    """The layout's path below $PDK_ROOT, so the netlist does not depend on where the kit is installed."""
    root = os.environ.get("PDK_ROOT")
    if root and path.resolve().is_relative_to(Path(root).resolve()):
        return "$PDK_ROOT/" + str(path.resolve().relative_to(Path(root).resolve()))
    return str(path)


def normalise(text: str, subckt: kit.Subckt, layout: Path, where: str) -> str:
    name = subckt.name
    lines = [line for line in text.splitlines() if line.strip()]
    heads = [i for i, line in enumerate(lines) if re.match(r"\.subckt\s+" + re.escape(name) + r"(\s|$)", line, re.I)]
    if len(heads) != 1:
        raise ExtractError(f"{name}: {where} holds {len(heads)} subcircuits of the cell, not 1")
    start = heads[0]
    ends = [i for i in range(start + 1, len(lines)) if lines[i].lower().startswith(".ends")]
    if not ends:
        raise ExtractError(f"{name}: {where} has no .ends")
    if any(line.startswith("+") for line in lines[start + 1:ends[0]]):
        raise ExtractError(f"{name}: {where} continues a line, which this step does not read")

    ports = lines[start].split()[2:]
    if not ports:
        raise ExtractError(f"{name}: {where} gives the cell no port")
    if sorted(ports) != sorted(subckt.ports):
        raise ExtractError(f"{name}: {where} has ports {' '.join(ports)}, the kit's netlist "
                           f"{' '.join(subckt.ports)}")

    devices = []
    capacitors = []
    for line in lines[start + 1:ends[0]]:
        if line.startswith("*"):
            continue
        found = _CAPACITOR.match(line)
        if found:
            a, b, value = found.groups()
            pair = tuple(sorted((node(a), node(b))))
            capacitors.append((pair, value))
        elif _DEVICE.match(line):
            words = line.split()
            devices.append(" ".join([words[0]] + [node(w) if "=" not in w else w for w in words[1:]]))
        else:
            raise ExtractError(f"{name}: {where} has a line this step does not read: {line!r}")
    if not devices:
        raise ExtractError(f"{name}: {where} holds no device")

    nodes = {w for line in lines[start + 1:ends[0]] for w in line.split()[1:] if "=" not in w}
    if len({node(n) for n in nodes}) != len(nodes):
        raise ExtractError(f"{name}: {where} has node names that differ only by a trailing '#'")

    out = [f"* {GENERATOR}: {name} from {portable(layout)}, capacitance only (generated file)",
           f".subckt {name} {' '.join(subckt.ports)}"]
    out += devices
    out += [f"C{index} {a} {b} {value}" for index, ((a, b), value) in enumerate(sorted(capacitors))]
    out.append(".ends")
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------------
# Extraction runs
# ----------------------------------------------------------------------

def run_magic(cell: str, layout: Path, magicrc: Path, folder: Path) -> str:
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    output = folder / f"{cell}.spice"
    script = template_text()
    for token, value in (("LAYOUT", layout), ("FOLDER", folder.resolve()), ("OUTPUT", output.resolve())):
        script = script.replace(f"@{token}@", str(value))
    (folder / "extract.tcl").write_text(script)
    run = subprocess.run([MAGIC, "-dnull", "-noconsole", "-rcfile", str(magicrc), "extract.tcl"],
                         cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = run.stdout + run.stderr
    (folder / "magic.out").write_text(log)
    problems = [line.strip() for line in log.splitlines() if re.match(r"\s*(Error|.*error:)", line, re.I)]
    if run.returncode != 0 or problems or DONE not in log:
        raise ExtractError(f"{cell}: Magic failed in {folder} (exit {run.returncode}): "
                           f"{'; '.join(problems) or log.strip()[-300:]}")
    if not output.is_file() or not output.read_text().strip():
        raise ExtractError(f"{cell}: Magic wrote no netlist in {folder}")
    return output.read_text()


def extract(cell: str, build: Path, kit_name: str | None = None) -> kit.NetlistCopy:
    """The cell's C-only netlist in build/netlists, extracted again only when an input changed."""
    name = kit.full_name(cell)
    layout = layout_path(name, kit_name)
    magicrc = magicrc_path(kit_name)
    subckt = kit.subckt(name, kit_name)
    digest = input_digest(layout, magicrc)
    folder = Path(build) / "netlists"
    path = folder / f"{name}.spice"
    recorded = folder / f"{name}.extract.sha256"

    # A netlist edited in place is kept while its inputs are unchanged,
    # because a planted netlist fault lives there and must survive a refit.
    if path.is_file() and recorded.is_file():
        words = recorded.read_text().split()
        if len(words) == 2 and words[0] == digest:
            text = path.read_text()
            return kit.NetlistCopy(path=path, edited=hashlib.sha256(text.encode()).hexdigest() != words[1])

    raw = run_magic(name, layout, magicrc, folder / "magic" / name)
    text = normalise(raw, subckt, layout, str(folder / "magic" / name / f"{name}.spice"))
    path.write_text(text)
    recorded.write_text(f"{digest} {hashlib.sha256(text.encode()).hexdigest()}\n")
    return kit.NetlistCopy(path=path, edited=False)
