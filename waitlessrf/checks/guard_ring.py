import sys

import klayout.db as db

from .layout import ACTIV, CONT, NSD_BLOCK, NWELL, PSD, read_gds, region

GATPOLY = (5, 0)
METAL1 = (8, 0)
RES = (24, 0)
TRANS = (26, 0)
MIM = (36, 0)
POLYRES = (128, 0)

BANDS = {"ptap": "Activ, pSD and Metal1 outside NWell", "ntap": "Activ and Metal1 in NWell outside pSD"}

# a contact serves 1 um of ring either side, so a stretch of more than 2 um without one opens the loop
CONTACT_REACH_UM = 1.0


class GuardRingError(Exception):
    pass


def _band(layout, top, kind):
    def drawn(layer):
        return region(layout, top, layer)

    if kind == "ptap":
        return ((drawn(ACTIV) & drawn(PSD) & drawn(METAL1)) - drawn(NWELL)).merged()
    # the kit takes Activ under nSD.block as p-type, like Activ under pSD, so neither is an ntap
    return ((drawn(ACTIV) & drawn(NWELL) & drawn(METAL1)) - drawn(PSD) - drawn(NSD_BLOCK)).merged()


def _devices(layout, top):
    def drawn(layer):
        return region(layout, top, layer)

    markers = [
        ("MOS gate", drawn(GATPOLY) & drawn(ACTIV)),
        ("npn13G2", drawn(TRANS)),
        ("poly resistor", drawn(POLYRES) + drawn(RES)),
        ("MIM capacitor", drawn(MIM)),
    ]
    devices = []
    for name, marker in markers:
        for polygon in marker.merged().each():
            devices.append((name, polygon.bbox()))
    return devices


def _holes(band, contacts, reach):
    """Each hole of the band, and whether the contacts on its polygon close a loop around it."""
    holes = []
    for polygon in band.each():
        piece = db.Region(polygon)
        inside = piece.holes()
        if inside.is_empty():
            continue
        # cut the grown contacts back out of the holes, so that contacts facing each other across
        # a narrow hole do not close a loop through it
        grown = (contacts & piece).sized(reach) - inside
        loops = [db.Region(loop) for loop in grown.holes().each()]
        for hole in inside.each():
            hole = db.Region(hole)
            # a loop holding anything but band besides its hole runs round a gap in a shared side
            closed = any((hole - loop).is_empty() and (loop - hole - piece).is_empty() for loop in loops)
            holes.append((hole, closed))
    return holes


def _count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def _where(box, dbu):
    center = box.center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f}) um"


def check(path, kind="ptap"):
    """Every device of the cell lies in a hole of a closed, fully contacted tap ring of the given kind."""
    if kind not in BANDS:
        raise GuardRingError(f"ring kind {kind} is not one of {', '.join(BANDS)}")
    layout, top = read_gds(path, GuardRingError)
    band = _band(layout, top, kind)
    contacts = region(layout, top, CONT)
    reach = round(CONTACT_REACH_UM / layout.dbu)
    gap = 2 * CONTACT_REACH_UM

    holes = _holes(band, contacts, reach)
    if not holes:
        raise GuardRingError(f"no closed {kind} ring: {BANDS[kind]} has no hole")

    devices = _devices(layout, top)
    if not devices:
        open_holes = [hole for hole, closed in holes if not closed]
        if open_holes:
            box = open_holes[0].bbox()
            raise GuardRingError(f"the contacts on the {kind} ring around {_where(box, layout.dbu)} "
                                 f"leave a gap of more than {gap:g} um")
        return f"closed {kind} ring with {_count(len(holes), 'hole')}, no devices"

    outside = []
    uncontacted = []
    for name, box in devices:
        around = [closed for hole, closed in holes if (db.Region(box) - hole).is_empty()]
        if not around:
            outside.append((name, box))
        elif not any(around):
            uncontacted.append((name, box))
    if outside:
        name, box = outside[0]
        more = f" (and {_count(len(outside) - 1, 'more device')})" if len(outside) > 1 else ""
        raise GuardRingError(f"{name} at {_where(box, layout.dbu)} lies outside every hole "
                             f"of the {kind} ring{more}")
    if uncontacted:
        name, box = uncontacted[0]
        more = f" (and {_count(len(uncontacted) - 1, 'more device')})" if len(uncontacted) > 1 else ""
        raise GuardRingError(f"the contacts on the {kind} ring around the {name} at "
                             f"{_where(box, layout.dbu)} leave a gap of more than {gap:g} um{more}")
    return f"{_count(len(devices), 'device')} inside a closed {kind} ring with {_count(len(holes), 'hole')}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    usage = "usage: python -m waitlessrf.checks.guard_ring GDS [--ring ptap|ntap]"
    kind = "ptap"
    paths = []
    unknown = []
    arguments = iter(argv)
    for argument in arguments:
        if argument == "--ring":
            kind = next(arguments, None)
        elif argument.startswith("--ring="):
            kind = argument.removeprefix("--ring=")
        elif argument.startswith("-"):
            unknown.append(argument)
        else:
            paths.append(argument)
    if unknown or len(paths) != 1 or kind not in BANDS:
        print(usage, file=sys.stderr)
        return 2

    path = paths[0]
    try:
        result = check(path, kind)
    except GuardRingError as error:
        print(f"guard ring check {path}: FAIL: {error}", file=sys.stderr)
        return 1
    print(f"guard ring check {path}: {result}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
