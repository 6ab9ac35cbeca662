from pathlib import Path

DIRECTIONS = ("in", "out", "inout")
PITCH = 20
HALF_WIDTH = 60
STUB = 20


def _sides(pins):
    left = [index for index, (_, direction) in enumerate(pins) if direction == "in"]
    right = [index for index, (_, direction) in enumerate(pins) if direction == "out"]
    for index, (_, direction) in enumerate(pins):
        if direction == "inout":
            (left if len(left) < len(right) else right).append(index)
    return sorted(left), sorted(right)


def symbol_text(cell, pins):
    if not pins:
        raise ValueError(f"{cell}: no pins")
    names = [name for name, _ in pins]
    if len(set(names)) != len(names):
        raise ValueError(f"{cell}: a pin is listed twice")
    for name, direction in pins:
        if direction not in DIRECTIONS:
            raise ValueError(f"{cell}: pin {name} has direction {direction!r}")

    left, right = _sides(pins)
    top = -PITCH * max(len(left), len(right)) // 2
    bottom = -top
    place = {}
    for side, indices in ((-1, left), (1, right)):
        for row, index in enumerate(indices):
            place[index] = (side, top + PITCH // 2 + PITCH * row)

    # spice_primitive stops xschem from looking for a schematic of the cell and
    # writing an empty .subckt that would shadow the extracted one
    lines = [
        "v {xschem version=3.4.7 file_version=1.2}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "spice_primitive=true",
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"B 4 {-HALF_WIDTH} {top} {HALF_WIDTH} {bottom} {{}}",
    ]

    # xschem orders @pinlist by sim_pinnumber, or by file order without it, and
    # ignores pinnumber, so the pins go out in .subckt order with both numbers
    for number, (name, direction) in enumerate(pins, 1):
        side, y = place[number - 1]
        x = side * (HALF_WIDTH + STUB)
        lines.append(f"L 4 {x} {y} {side * HALF_WIDTH} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} "
                     f"{{name={name} dir={direction} pinnumber={number} sim_pinnumber={number}}}")
        lines.append(f"T {{{name}}} {side * (HALF_WIDTH - 5)} {y - 6} 0 {int(side > 0)} 0.2 0.2 {{}}")

    lines.append(f"T {{@symname}} 0 {top - 30} 0 0 0.3 0.3 {{hcenter=true}}")
    lines.append(f"T {{@name}} 0 {bottom + 5} 0 0 0.2 0.2 {{hcenter=true}}")
    return "\n".join(lines) + "\n"


def write_symbol(path, cell, pins):
    path = Path(path)
    # @symname is the file name, so any other name netlists a different subcircuit
    if path.name != f"{cell}.sym":
        raise ValueError(f"{path}: the symbol of {cell} must be named {cell}.sym")
    path.write_text(symbol_text(cell, pins))
