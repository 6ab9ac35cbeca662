import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from waitlessrf.kit import tool_env, xschemrc
from waitlessrf.symbol import symbol_text, write_symbol

CELL = "made_up_hbt"
PINS = [("c2", "inout"), ("b1", "in"), ("e", "inout"), ("sub", "inout"), ("c1", "out")]
HEADER = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]


def pin_centers(text):
    centers = {}
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", text, re.M):
        x1, y1, x2, y2 = map(float, match.group(1, 2, 3, 4))
        centers[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return centers


def schematic(symbol, centers):
    # iopin rather than lab_pin, because xschem exits with 10 on the open nets
    # that plain labels leave
    lines = HEADER + [f"C {{{symbol}}} 0 0 0 0 {{name=x1}}"]
    for number, (name, (x, y)) in enumerate(centers.items(), 1):
        lines.append(f"C {{iopin.sym}} {x:g} {y:g} 0 0 {{name=p{number} lab=net_{name}}}")
    return "\n".join(lines) + "\n"


def netlist_instance(folder, schematic_text, library):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"

    # CI starts with an empty HOME, and xschem keeps its state in HOME/.xschem
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    out = folder / "out"
    out.mkdir()
    sch = folder / "top.sch"
    sch.write_text(schematic_text)
    log = folder / "xschem.log"
    env = tool_env()
    env["HOME"] = str(home)

    # a symbol beside the schematic is not found, only one on the library path
    # or in the working folder
    command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(xschemrc()),
               "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{library}",
               "-o", str(out), "-N", "top.spice", "-l", str(log), str(sch)]
    run = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True, timeout=120)
    report = f"{run.stdout}{run.stderr}{log.read_text() if log.exists() else ''}"
    if run.returncode != 0:
        raise RuntimeError(f"xschem exited with {run.returncode}\n{report}")
    netlist = out / "top.spice"
    if not netlist.exists():
        raise RuntimeError(f"xschem wrote no netlist\n{report}")

    # a missing symbol still exits 0 and leaves only a comment for the instance
    lines = [line.split() for line in netlist.read_text().splitlines() if line.startswith("x1 ")]
    if len(lines) != 1:
        raise RuntimeError(f"no instance x1 in the netlist\n{netlist.read_text()}\n{report}")
    return lines[0]


def test_netlist_follows_pin_order(tmp_path):
    library = tmp_path / "library"
    library.mkdir()
    write_symbol(library / f"{CELL}.sym", CELL, PINS)
    centers = pin_centers((library / f"{CELL}.sym").read_text())
    assert sorted(centers) == sorted(name for name, _ in PINS)

    words = netlist_instance(tmp_path, schematic(f"{CELL}.sym", centers), library)

    assert words[0] == "x1"
    assert words[1:-1] == [f"net_{name}" for name, _ in PINS]
    assert words[-1] == CELL


def test_missing_symbol_fails(tmp_path):
    library = tmp_path / "library"
    library.mkdir()
    centers = {"a": (-80.0, 0.0), "b": (80.0, 0.0)}
    with pytest.raises(RuntimeError, match="no instance x1"):
        netlist_instance(tmp_path, schematic("nosuch_cell.sym", centers), library)


def test_symbol_attributes():
    text = symbol_text(CELL, PINS)
    assert text.startswith("v {xschem version=3.4.")
    assert "type=subcircuit" in text
    assert 'format="@name @pinlist @symname"' in text
    assert 'template="name=x1"' in text
    pins = re.findall(r"^B 5 .*\{name=(\S+) dir=(\S+) pinnumber=(\d+)", text, re.M)
    assert pins == [(name, direction, str(number)) for number, (name, direction) in enumerate(PINS, 1)]
    left = {name for name, (x, _) in pin_centers(text).items() if x < 0}
    assert "b1" in left and "c1" not in left


@pytest.mark.parametrize("pins", [
    [],
    [("a", "in"), ("a", "out")],
    [("a", "in"), ("b", "bidir")],
])
def test_bad_pins(pins):
    with pytest.raises(ValueError):
        symbol_text(CELL, pins)


def test_file_name_must_match_cell(tmp_path):
    with pytest.raises(ValueError):
        write_symbol(tmp_path / "other.sym", CELL, PINS)


def test_built_symbol_matches_subckt(tmp_path):
    build = tmp_path / "build"
    cell = "mos_mirror_n114"
    root = Path(__file__).resolve().parent.parent
    run = subprocess.run([sys.executable, "-m", "waitlessrf", "build", f"requests/{cell}.toml", "--build", str(build)],
                         cwd=root, env=tool_env(), capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    folder = build / cell
    ports = next(line.split()[2:] for line in (folder / f"{cell}.spice").read_text().splitlines()
                 if line.startswith(f".subckt {cell} "))
    centers = pin_centers((folder / f"{cell}.sym").read_text())
    nodes = netlist_instance(tmp_path, schematic(f"{cell}.sym", centers), folder)
    assert nodes[1:-1] == [f"net_{port}" for port in ports]
    assert nodes[-1] == cell
