import sys

import klayout.db as db

from .layout import read_top, region

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_LABEL = (8, 25)


class RingError(Exception):
    pass


def check(path, net):
    """A device-free ring cell is one Metal1 net, labelled `net`, with every contact on Metal1 and Activ."""
    layout, top = read_top(path, RingError)
    metal = region(layout, top, METAL1).merged()
    contacts = region(layout, top, CONT)
    active = region(layout, top, ACTIV).merged()
    if metal.is_empty() or contacts.is_empty():
        raise RingError(f"{path} has no Metal1 or no contacts")
    pieces = metal.count()
    if pieces != 1:
        raise RingError(f"Metal1 is in {pieces} pieces, not one net")
    if sum(polygon.holes() for polygon in metal.each()) == 0:
        raise RingError("Metal1 is not a closed ring")
    loose = contacts - metal
    if not loose.is_empty():
        raise RingError(f"{loose.count()} contacts lie off Metal1")
    loose = contacts - active
    if not loose.is_empty():
        raise RingError(f"{loose.count()} contacts lie off Activ")

    index = layout.find_layer(*METAL1_LABEL)
    labels = []
    if index is not None:
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.append((shape.text_string, shape.text.x, shape.text.y))
    names = [name for name, _, _ in labels]
    if names != [net]:
        raise RingError(f"the top cell's Metal1 labels are {names}, expected only {net}")
    _, x, y = labels[0]
    if not metal.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count():
        raise RingError(f"label {net} is not on the ring's Metal1")
    return f"one Metal1 net {net} with {contacts.count()} contacts"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m waitlessrf.checks.ring_net GDS NET", file=sys.stderr)
        return 2
    try:
        result = check(argv[0], argv[1])
    except RingError as error:
        print(f"ring check {argv[0]}: FAIL: {error}", file=sys.stderr)
        return 1
    print(f"ring check {argv[0]}: {result}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
