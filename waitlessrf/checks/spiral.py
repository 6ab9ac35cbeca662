import math
import sys

import klayout.db as db

from ..request import RequestError, load, spiral_levels
from .layout import read_gds, region

IND = (27, 0)
TOPMETAL2 = (134, 0)
TOPMETAL1 = (126, 0)
METAL5 = (67, 0)
TOPVIA2 = (133, 0)
TOPVIA1 = (125, 0)
LABELS = {(134, 25): TOPMETAL2, (126, 25): TOPMETAL1}

# edges are drawn on the 5 nm grid, so a track may sit at most one grid step off its place
TOLERANCE = 5


class SpiralError(Exception):
    pass


def expected_tracks(request):
    """Tracks that cross the horizontal line through the centre, right side then left side.

    A plain spiral starts at the bottom and runs counter-clockwise, so loop k passes the right
    side a quarter turn in and the left side three quarters in."""
    turns = request["turns"]
    if request["centre_tap"]:
        rings = spiral_levels(turns, True)
        return rings, rings
    right = sum(1 for k in range(spiral_levels(turns, False)) if k + 0.25 < turns)
    left = sum(1 for k in range(spiral_levels(turns, False)) if k + 0.75 < turns)
    return right, left


def crossings(metal, centre, reach, sign, height):
    """Intervals of metal along a horizontal line `height` above the centre, as distances from the
    centre, outermost first."""
    x, y = centre[0], centre[1] + height
    probe = db.Box(x, y - 1, x + sign * reach, y + 1) if sign > 0 else db.Box(x - reach, y - 1, x, y + 1)
    intervals = []
    for polygon in (metal & db.Region(probe)).merged().each():
        box = polygon.bbox()
        near, far = (box.left - x, box.right - x) if sign > 0 else (x - box.right, x - box.left)
        intervals.append((near, far))
    return sorted(intervals, key=lambda item: -item[1])


def nets(layout, top):
    """Conductors of TopMetal2, TopMetal1 and Metal5 joined through their vias, as a piece-to-net map."""
    pieces = []
    for layer in (TOPMETAL2, TOPMETAL1, METAL5):
        for polygon in region(layout, top, layer).merged().each():
            pieces.append((layer, db.Region(polygon)))
    parent = list(range(len(pieces)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for via, lower, upper in ((TOPVIA2, TOPMETAL1, TOPMETAL2), (TOPVIA1, METAL5, TOPMETAL1)):
        for cut in region(layout, top, via).each():
            cut_region = db.Region(cut)
            below = [i for i, (layer, piece) in enumerate(pieces) if layer == lower and not (piece & cut_region).is_empty()]
            above = [i for i, (layer, piece) in enumerate(pieces) if layer == upper and not (piece & cut_region).is_empty()]
            if not below or not above:
                raise SpiralError(f"a {via[0]}/{via[1]} cut at {cut.bbox()} does not join two metals")
            for index in below + above:
                parent[find(index)] = find(below[0])
    return pieces, [find(index) for index in range(len(pieces))]


def labels(layout, top):
    found = {}
    for text_layer, metal_layer in LABELS.items():
        index = layout.find_layer(*text_layer)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append((metal_layer, shape.text.x, shape.text.y))
    return found


def check(gds_path, request_path):
    try:
        request = load(request_path)
    except RequestError as error:
        raise SpiralError(str(error)) from None
    if request.type != "spiral":
        raise SpiralError(f"{request_path} is a {request.type} request, not a spiral")
    layout, top = read_gds(gds_path, SpiralError)

    marker = region(layout, top, IND).merged()
    if marker.count() != 1 or not marker[0].is_box():
        raise SpiralError(f"the inductor marker IND is {marker.count()} shapes, not one rectangle")
    box = marker[0].bbox()
    centre = (box.center().x, box.center().y)
    metal = region(layout, top, TOPMETAL2) & marker

    # tracks on both sides of the centre against the request
    width, pitch = request["width_nm"], request["width_nm"] + request["spacing_nm"]
    outer = request["diameter_nm"] // 2

    # An octagon's left sides run from the transition diagonal below the centre to a corner above it,
    # and their middles lie a quarter of the diagonal pitch above the centre, so the left line is drawn there.
    heights = (0, round(pitch * math.sqrt(2) / 4))
    measured = {}
    for side, sign, height, count in zip(("right", "left"), (1, -1), heights, expected_tracks(request)):
        intervals = crossings(metal, centre, box.width(), sign, height)
        if len(intervals) != count:
            raise SpiralError(f"{len(intervals)} TopMetal2 tracks cross the {side} side, expected {count}")
        for index, (near, far) in enumerate(intervals):
            place = (outer - index * pitch - width, outer - index * pitch)
            if abs(near - place[0]) > TOLERANCE or abs(far - place[1]) > TOLERANCE:
                raise SpiralError(f"track {index} on the {side} side spans {near} to {far} nm from the centre, "
                                  f"expected {place[0]} to {place[1]} nm")
        measured[side] = intervals

    # every port on the one conductor of the coil
    pieces, roots = nets(layout, top)
    found = labels(layout, top)
    ports = ["p1", "p2", "ct"] if request["centre_tap"] else ["p1", "p2"]
    coil = set()
    for port in ports:
        if len(found.get(port, [])) != 1:
            raise SpiralError(f"port {port} has {len(found.get(port, []))} labels on TopMetal2 or TopMetal1, expected 1")
        layer, x, y = found[port][0]
        point = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        under = [roots[i] for i, (piece_layer, piece) in enumerate(pieces)
                 if piece_layer == layer and not (piece & point).is_empty()]
        if not under:
            raise SpiralError(f"port {port} is not on metal of its layer")
        coil.add(under[0])
    if len(coil) != 1:
        raise SpiralError(f"the ports {', '.join(ports)} are on {len(coil)} separate conductors")
    loose = sum(1 for root in roots if root not in coil)
    if loose:
        raise SpiralError(f"{loose} pieces of coil metal are not joined to the ports")

    diameter = measured["right"][0][1] + measured["left"][0][1]
    right, left = (len(measured[side]) for side in ("right", "left"))
    return (f"tracks {width / 1000:g} um wide at {pitch / 1000:g} um pitch, outer diameter {diameter / 1000:g} um, "
            f"{right} tracks on the right and {left} on the left, {' '.join(ports)} on one conductor")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m waitlessrf.checks.spiral GDS REQUEST", file=sys.stderr)
        return 2
    try:
        result = check(argv[0], argv[1])
    except SpiralError as error:
        print(f"spiral check {argv[0]}: FAIL: {error}", file=sys.stderr)
        return 1
    print(f"spiral check {argv[0]}: {result}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
