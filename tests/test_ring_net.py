import random
import subprocess
import sys

import klayout.db as db
import pytest

from waitlessrf.checks.ring_net import RingError, check

WIDTH = 12000
HEIGHT = 8000
BAND = 800
CONTACT = 160
GAP = db.Box(5900, -100, 6200, BAND + 100)
TAB = db.Box(5800, -700, 6300, 100)


def ring_gds(path, cuts=(), tabs=(), labels=("ring",)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("guard_ring_ptap")
    outer = db.Region(db.Box(0, 0, WIDTH, HEIGHT))
    band = outer - db.Region(db.Box(BAND, BAND, WIDTH - BAND, HEIGHT - BAND))

    metal = band.dup()
    for cut in cuts:
        metal -= db.Region(cut)
    for tab in tabs:
        metal += db.Region(tab)

    # contacts stay clear of the gaps, so only the Metal1 cut can fail the check
    centers = [(x, y) for x in range(800, WIDTH - 799, 500) for y in (BAND // 2, HEIGHT - BAND // 2)]
    centers += [(x, y) for y in range(800, HEIGHT - 799, 500) for x in (BAND // 2, WIDTH - BAND // 2)]
    centers += [(tab.center().x, tab.center().y) for tab in tabs]
    half = CONTACT // 2

    top.shapes(layout.layer(1, 0)).insert(band)
    top.shapes(layout.layer(8, 0)).insert(metal)
    contacts = top.shapes(layout.layer(6, 0))
    for x, y in centers:
        contacts.insert(db.Box(x - half, y - half, x + half, y + half))
    texts = top.shapes(layout.layer(8, 25))
    for number, name in enumerate(labels):
        texts.insert(db.Text(name, db.Trans(BAND // 2, HEIGHT // 2 + 500 * number)))

    layout.write(str(path))
    return path


def test_closed_ring_passes(tmp_path):
    assert "one Metal1 net ring" in check(ring_gds(tmp_path / "ring.gds"), "ring")


@pytest.mark.parametrize("shape, message", [
    ({"cuts": [GAP]}, "not a closed ring"),
    ({"cuts": [GAP, GAP.moved(0, HEIGHT - BAND)]}, "2 pieces"),
    ({"tabs": [TAB]}, "off Activ"),
    ({"labels": ["sub"]}, "labels are"),
    ({"labels": ["ring", "sub"]}, "labels are"),
    ({"labels": ["ring", "ring"]}, "labels are"),
    ({"labels": []}, "labels are"),
])
def test_bad_ring_fails(tmp_path, shape, message):
    with pytest.raises(RingError, match=message):
        check(ring_gds(tmp_path / "ring.gds", **shape), "ring")


def test_missing_file(tmp_path):
    with pytest.raises(RingError):
        check(tmp_path / "absent.gds", "ring")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    with pytest.raises(RingError):
        check(path, "ring")


def test_truncated_file(tmp_path):
    text = ring_gds(tmp_path / "ring.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(text[:len(text) // 2])
    with pytest.raises(RingError):
        check(path, "ring")


@pytest.mark.parametrize("cuts, code", [((), 0), ((GAP,), 1)])
def test_command_line(tmp_path, cuts, code):
    path = ring_gds(tmp_path / "ring.gds", cuts=cuts)
    result = subprocess.run([sys.executable, "-m", "waitlessrf.checks.ring_net", str(path), "ring"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == code, result.stdout + result.stderr
