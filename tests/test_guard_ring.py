import random
import re
import subprocess
import sys

import klayout.db as db
import pytest

from waitlessrf.checks.guard_ring import GuardRingError, check, main

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
PSD = (14, 0)
RES = (24, 0)
TRANS = (26, 0)
NWELL = (31, 0)
MIM = (36, 0)
POLYRES = (128, 0)

# one hole per step of PITCH_X; abutted holes share one side of the band
PITCH_X = 11200
HEIGHT = 8000
BAND = 800
CONTACT = 160
PITCH = 500
INSIDE = (6000, 4000)
SECOND = (6000 + PITCH_X, 4000)
LEFT = (-3000, 4000)
RIGHT = (15000, 4000)
BOTTOM_CUT = db.Box(5900, -100, 6200, BAND + 100)

DEVICES = {
    "gate": ("MOS gate", [(ACTIV, -500, -250, 500, 250), (GATPOLY, -65, -500, 65, 500)]),
    "npn13G2": ("npn13G2", [(TRANS, -1000, -1500, 1000, 1500)]),
    "polyres": ("poly resistor", [(POLYRES, -250, -1000, 250, 1000)]),
    "rsil": ("poly resistor", [(RES, -250, -1000, 250, 1000)]),
    "mim": ("MIM capacitor", [(MIM, -1000, -1000, 1000, 1000)]),
}


def row(start, end, gap=None):
    """Contact centres from start to end, with a stretch of `gap` nm between two contacts' edges halfway."""
    if gap is None:
        return list(range(start, end, PITCH)) + [end]
    left = list(range(start, start + (end - start) // 2, PITCH))
    resume = left[-1] + CONTACT + gap
    return left + list(range(resume, end, PITCH)) + [end]


def draw_ring(layout, cell, kind="ptap", holes=1, cuts=(), covers=(), bottom_gap=None, shared_gap=None,
              contact_shift=0, contacts=True):
    right = holes * PITCH_X + BAND
    band = db.Region(db.Box(0, 0, right, HEIGHT))
    for number in range(holes):
        band -= db.Region(db.Box(number * PITCH_X + BAND, BAND, (number + 1) * PITCH_X, HEIGHT - BAND))

    layers = {ACTIV: band.dup(), METAL1: band.dup()}
    if kind == "ptap":
        layers[PSD] = band.dup()
    else:
        layers[NWELL] = db.Region(db.Box(-400, -400, right + 400, HEIGHT + 400))
    for layer, box in cuts:
        layers[layer] -= db.Region(box)
    for layer, box in covers:
        layers.setdefault(layer, db.Region()).insert(box)
    for layer, region in layers.items():
        cell.shapes(layout.layer(*layer)).insert(region)

    if not contacts:
        return
    middle = BAND // 2
    columns = [number * PITCH_X + middle for number in range(holes + 1)]
    centres = [(x, middle) for x in row(middle, columns[-1], bottom_gap)]
    centres += [(x, HEIGHT - middle) for x in row(middle, columns[-1])]
    for number, x in enumerate(columns):
        gap = shared_gap if 0 < number < holes else None
        centres += [(x, y) for y in row(middle, HEIGHT - middle, gap)]
    half = CONTACT // 2
    shapes = cell.shapes(layout.layer(*CONT))
    for x, y in sorted(set(centres)):
        x += contact_shift
        shapes.insert(db.Box(x - half, y - half, x + half, y + half))


def draw_device(layout, cell, name, position):
    x, y = position
    for layer, left, bottom, right, top in DEVICES[name][1]:
        cell.shapes(layout.layer(*layer)).insert(db.Box(x + left, y + bottom, x + right, y + top))


def ring_gds(path, devices=(("gate", INSIDE),), **ring):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cell")
    draw_ring(layout, top, **ring)
    for name, position in devices:
        draw_device(layout, top, name, position)
    layout.write(str(path))
    return path


@pytest.mark.parametrize("device", sorted(DEVICES))
def test_ring_around_device_passes(tmp_path, device):
    assert "1 device inside a closed ptap ring" in check(ring_gds(tmp_path / "cell.gds", [(device, INSIDE)]))


def test_ring_around_every_kind_passes(tmp_path):
    devices = [("gate", (2000, 2000)), ("npn13G2", (4500, 4000)), ("polyres", (7000, 4000)),
               ("rsil", (8500, 4000)), ("mim", (9500, 5500))]
    assert "5 devices inside" in check(ring_gds(tmp_path / "cell.gds", devices))


@pytest.mark.parametrize("position, where", [(LEFT, "(-3.000, 4.000)"), (RIGHT, "(15.000, 4.000)")])
@pytest.mark.parametrize("device", sorted(DEVICES))
def test_device_outside_fails(tmp_path, device, position, where):
    path = ring_gds(tmp_path / "cell.gds", [(device, position)])
    message = f"{DEVICES[device][0]} at {where} um lies outside every hole of the ptap ring"
    with pytest.raises(GuardRingError, match=re.escape(message)):
        check(path)


@pytest.mark.parametrize("devices", [
    [("gate", INSIDE), ("gate", RIGHT)],
    [("gate", LEFT), ("gate", INSIDE)],
    [("mim", INSIDE), ("npn13G2", RIGHT)],
    [("npn13G2", INSIDE), ("mim", RIGHT)],
])
def test_one_device_outside_fails(tmp_path, devices):
    with pytest.raises(GuardRingError, match="lies outside every hole"):
        check(ring_gds(tmp_path / "cell.gds", devices))


def test_two_devices_outside_are_counted(tmp_path):
    with pytest.raises(GuardRingError, match=r"and 1 more device\)"):
        check(ring_gds(tmp_path / "cell.gds", [("gate", LEFT), ("gate", RIGHT), ("gate", INSIDE)]))


def test_poly_without_activ_outside_passes(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cell")
    draw_ring(layout, top)
    draw_device(layout, top, "gate", INSIDE)
    top.shapes(layout.layer(*GATPOLY)).insert(db.Box(-3000, 0, -2800, HEIGHT))
    path = tmp_path / "cell.gds"
    layout.write(str(path))
    assert "1 device inside" in check(path)


def test_device_across_ring_fails(tmp_path):
    with pytest.raises(GuardRingError, match="MIM capacitor at"):
        check(ring_gds(tmp_path / "cell.gds", [("mim", (PITCH_X, 4000))]))


@pytest.mark.parametrize("gap", [
    {"cuts": [(METAL1, BOTTOM_CUT)]},
    {"cuts": [(ACTIV, BOTTOM_CUT)]},
    {"cuts": [(PSD, BOTTOM_CUT)]},
    {"covers": [(NWELL, BOTTOM_CUT)]},
    {"cuts": [(METAL1, db.Box(-100, 3000, BAND + 100, 3300))]},
])
@pytest.mark.parametrize("devices", [[("gate", INSIDE)], []])
def test_gap_in_band_fails(tmp_path, gap, devices):
    with pytest.raises(GuardRingError, match="no closed ptap ring"):
        check(ring_gds(tmp_path / "cell.gds", devices, **gap))


@pytest.mark.parametrize("gap, passes", [(1990, True), (2000, True), (2010, False)])
@pytest.mark.parametrize("devices", [[("gate", INSIDE)], []])
def test_gap_in_contact_row(tmp_path, gap, passes, devices):
    path = ring_gds(tmp_path / "cell.gds", devices, bottom_gap=gap)
    if passes:
        assert "closed ptap ring" in check(path)
    else:
        with pytest.raises(GuardRingError, match="gap of more than 2 um"):
            check(path)


def test_contacts_off_ring_fail(tmp_path):
    # the columns of contacts move off the band, into the hole on the left and out of the ring on the right
    with pytest.raises(GuardRingError, match="gap of more than 2 um"):
        check(ring_gds(tmp_path / "cell.gds", contact_shift=BAND))


@pytest.mark.parametrize("devices", [[("gate", INSIDE)], []])
def test_ring_without_contacts_fails(tmp_path, devices):
    with pytest.raises(GuardRingError, match="gap of more than 2 um"):
        check(ring_gds(tmp_path / "cell.gds", devices, contacts=False))


@pytest.mark.parametrize("devices", [
    [("gate", INSIDE), ("npn13G2", SECOND)],
    [("npn13G2", INSIDE), ("gate", SECOND)],
])
def test_two_holes_sharing_a_side_pass(tmp_path, devices):
    assert "2 devices inside a closed ptap ring with 2 holes" in check(
        ring_gds(tmp_path / "cell.gds", devices, holes=2))


def test_two_holes_without_devices_pass(tmp_path):
    assert "closed ptap ring with 2 holes, no devices" in check(ring_gds(tmp_path / "cell.gds", [], holes=2))


def test_second_hole_opened_fails(tmp_path):
    cut = db.Box(2 * PITCH_X - 100, 3000, 2 * PITCH_X + BAND + 100, 3300)
    with pytest.raises(GuardRingError, match="npn13G2 at"):
        check(ring_gds(tmp_path / "cell.gds", [("gate", INSIDE), ("npn13G2", SECOND)], holes=2,
                       cuts=[(METAL1, cut)]))


@pytest.mark.parametrize("gap, passes", [(1990, True), (2010, False)])
@pytest.mark.parametrize("devices", [[("gate", INSIDE), ("npn13G2", SECOND)], []])
def test_gap_in_shared_contact_row(tmp_path, gap, passes, devices):
    path = ring_gds(tmp_path / "cell.gds", devices, holes=2, shared_gap=gap)
    if passes:
        assert "closed ptap ring with 2 holes" in check(path)
    else:
        with pytest.raises(GuardRingError, match="gap of more than 2 um"):
            check(path)


def test_ntap_ring_passes_as_ntap(tmp_path):
    assert "closed ntap ring" in check(ring_gds(tmp_path / "cell.gds", kind="ntap"), "ntap")


@pytest.mark.parametrize("drawn, asked", [("ptap", "ntap"), ("ntap", "ptap")])
def test_ring_of_other_kind_fails(tmp_path, drawn, asked):
    with pytest.raises(GuardRingError, match=f"no closed {asked} ring"):
        check(ring_gds(tmp_path / "cell.gds", kind=drawn), asked)


@pytest.mark.parametrize("layer", [PSD, NSD_BLOCK])
def test_ntap_ring_under_p_implant_fails(tmp_path, layer):
    with pytest.raises(GuardRingError, match="no closed ntap ring"):
        check(ring_gds(tmp_path / "cell.gds", kind="ntap", covers=[(layer, BOTTOM_CUT)]), "ntap")


def test_unknown_kind_fails(tmp_path):
    with pytest.raises(GuardRingError, match="ring kind"):
        check(ring_gds(tmp_path / "cell.gds"), "pwell")


def test_hierarchy_is_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cell")
    ring = layout.create_cell("ring")
    device = layout.create_cell("device")
    draw_ring(layout, ring)
    draw_device(layout, device, "npn13G2", (0, 0))
    top.insert(db.CellInstArray(ring.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(device.cell_index(), db.Trans(*INSIDE)))
    top.insert(db.CellInstArray(device.cell_index(), db.Trans(*RIGHT)))
    path = tmp_path / "cell.gds"
    layout.write(str(path))
    with pytest.raises(GuardRingError, match=r"npn13G2 at \(15.000, 4.000\) um"):
        check(path)


@pytest.mark.parametrize("devices", [[("gate", INSIDE)], []])
def test_no_ring_fails(tmp_path, devices):
    layout = db.Layout()
    top = layout.create_cell("cell")
    for name, position in devices:
        draw_device(layout, top, name, position)
    path = tmp_path / "cell.gds"
    layout.write(str(path))
    with pytest.raises(GuardRingError, match="no closed ptap ring"):
        check(path)


def test_missing_file(tmp_path):
    with pytest.raises(GuardRingError, match="can't be read"):
        check(tmp_path / "absent.gds")


def test_directory(tmp_path):
    with pytest.raises(GuardRingError, match="can't be read"):
        check(tmp_path)


@pytest.mark.parametrize("data", [b"", b"\x00\x06", random.Random(1).randbytes(4096), b"cell.gds\n"])
def test_garbled_file(tmp_path, data):
    path = tmp_path / "garbled.gds"
    path.write_bytes(data)
    with pytest.raises(GuardRingError):
        check(path)


def test_garbled_after_header(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + random.Random(2).randbytes(4096))
    with pytest.raises(GuardRingError, match="can't be read"):
        check(path)


def test_other_format_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    draw_ring(layout, layout.create_cell("cell"))
    path = tmp_path / "cell.gds"
    options = db.SaveLayoutOptions()
    options.format = "OASIS"
    layout.write(str(path), options)
    with pytest.raises(GuardRingError, match="not a GDS file"):
        check(path)


def test_truncated_file(tmp_path):
    data = ring_gds(tmp_path / "cell.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(GuardRingError, match="can't be read"):
        check(path)


def test_empty_layout(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    with pytest.raises(GuardRingError, match="0 top cells"):
        check(path)


def test_two_top_cells(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    draw_ring(layout, layout.create_cell("cell"))
    layout.create_cell("stray")
    path = tmp_path / "cell.gds"
    layout.write(str(path))
    with pytest.raises(GuardRingError, match="2 top cells"):
        check(path)


def test_main_passes(tmp_path, capsys):
    path = ring_gds(tmp_path / "cell.gds")
    assert main([str(path)]) == 0
    assert capsys.readouterr().out.startswith(f"guard ring check {path}: 1 device inside")


def test_main_fails(tmp_path, capsys):
    path = ring_gds(tmp_path / "cell.gds", cuts=[(METAL1, BOTTOM_CUT)])
    assert main([str(path)]) == 1
    assert capsys.readouterr().err.startswith(f"guard ring check {path}: FAIL: no closed ptap ring")


@pytest.mark.parametrize("kind, arguments, code", [
    ("ntap", ["--ring", "ntap"], 0),
    ("ntap", ["--ring=ntap"], 0),
    ("ntap", [], 1),
    ("ptap", ["--ring", "ntap"], 1),
])
def test_main_ring_option(tmp_path, kind, arguments, code):
    path = ring_gds(tmp_path / "cell.gds", kind=kind)
    assert main([str(path), *arguments]) == code
    assert main([*arguments, str(path)]) == code


def test_main_missing_file(tmp_path):
    assert main([str(tmp_path / "absent.gds")]) == 1


@pytest.mark.parametrize("arguments", [
    [],
    ["a.gds", "b.gds"],
    ["a.gds", "--ring"],
    ["a.gds", "--ring", "pwell"],
    ["a.gds", "--ring="],
    ["a.gds", "--kind", "ptap"],
    ["--ring", "ptap"],
])
def test_main_usage(arguments, capsys):
    assert main(arguments) == 2
    assert capsys.readouterr().err.startswith("usage:")


@pytest.mark.parametrize("cuts, code", [((), 0), (((METAL1, BOTTOM_CUT),), 1)])
def test_command_line(tmp_path, cuts, code):
    path = ring_gds(tmp_path / "cell.gds", cuts=cuts)
    result = subprocess.run([sys.executable, "-m", "waitlessrf.checks.guard_ring", str(path), "--ring", "ptap"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == code, result.stdout + result.stderr
