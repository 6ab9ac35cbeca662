import sys
from collections import namedtuple

import klayout.db as db

from .layout import picometres_per_unit, read_gds, region, um

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
IND = (27, 0)

# lengths in nanometres: the least space beside a line wider than `width` over a parallel run longer than `run`
Rule = namedtuple("Rule", "name layer space width run")
Violation = namedtuple("Violation", "layer rule box space")

RULES = [
    Rule("M1.e", "Metal1", 220, 300, 1_000),
    Rule("M1.f", "Metal1", 600, 10_000, 10_000),
    *(Rule(f"M{number}.e", f"Metal{number}", 240, 390, 1_000) for number in range(2, 6)),
    *(Rule(f"M{number}.f", f"Metal{number}", 600, 10_000, 10_000) for number in range(2, 6)),
    Rule("TM2.bR", "TopMetal2", 5_000, 5_000, 50_000),
]


class WideMetalError(Exception):
    pass


def _units(nanometres, scale, path):
    units, rest = divmod(round(nanometres * 1000), scale)
    if rest:
        raise WideMetalError(f"{path} has a database unit of {um(scale)} um, "
                             f"which can't express {um(nanometres * 1000)} um")
    return units


def _measure(path):
    layout, top = read_gds(path, WideMetalError)
    scale = picometres_per_unit(layout, path, WideMetalError)
    metals = {name: region(layout, top, layer).merged() for name, layer in METALS.items()}
    if all(metal.is_empty() for metal in metals.values()):
        raise WideMetalError(f"top cell {top.name} has no shapes on {', '.join(METALS)}")
    inductor = region(layout, top, IND)

    violations = []
    wide_lines = {}
    for rule in RULES:
        metal = metals[rule.layer]
        lines = metal
        # the project's spiral inductors space their wide TopMetal2 turns 2 um apart, so, like the kit's TM2.bR,
        # TopMetal2 inside the inductor marker IND is never taken as a wide line
        if rule.layer == "TopMetal2":
            lines = metal - inductor

        # opening by half the width keeps only the parts wider than it
        half = _units(rule.width / 2, scale, path)
        wide = lines.sized(-half).sized(half)
        wide_lines.setdefault(rule.layer, wide.count())
        if wide.is_empty():
            continue

        # shielding stays off: an edge that a wide line shares with the metal would otherwise shield it,
        # and a pair of wide lines or a notch in a wide polygon would go unchecked
        space = _units(rule.space, scale, path)
        run = _units(rule.run, scale, path) + 1
        pairs = metal.separation_check(wide, space, False, db.Metrics.Projection, None, run, None, False)

        # two wide lines report their pair once from each side
        seen = set()
        for pair in pairs.each():
            box = pair.bbox()
            key = (box.left, box.bottom, box.right, box.top)
            if key in seen:
                continue
            seen.add(key)
            corners = (coordinate * scale / 1e6 for coordinate in key)
            violations.append(Violation(rule.layer, rule.name, db.DBox(*corners), pair.distance() * scale / 1e6))

    order = [rule.name for rule in RULES]
    violations.sort(key=lambda item: (order.index(item.rule), item.box.bottom, item.box.left))
    return violations, wide_lines


def check(gds_path):
    """Pairs of metal closer than the wide-metal space beside a wide line over a long parallel run."""
    return _measure(gds_path)[0]


def _describe(violation):
    rule = next(rule for rule in RULES if rule.name == violation.rule)
    box = violation.box
    corners = ", ".join(um(round(value * 1e6)) for value in (box.left, box.bottom, box.right, box.top))
    return (f"{violation.layer} {violation.rule}: space {um(round(violation.space * 1e6))} um, under "
            f"{um(rule.space * 1000)} um beside a line wider than {um(rule.width * 1000)} um "
            f"over a run of more than {um(rule.run * 1000)} um, at ({corners}) um")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m waitlessrf.checks.wide_metal GDS", file=sys.stderr)
        return 2
    path = argv[0]
    try:
        violations, wide_lines = _measure(path)
    except WideMetalError as error:
        print(f"wide metal check {path}: FAIL: {error}", file=sys.stderr)
        return 1
    for violation in violations:
        print(f"wide metal check {path}: FAIL: {_describe(violation)}", file=sys.stderr)
    if violations:
        return 1
    counts = ", ".join(f"{layer} {count}" for layer, count in wide_lines.items())
    print(f"wide metal check {path}: no violations of {len(RULES)} rules; wide lines: {counts}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
