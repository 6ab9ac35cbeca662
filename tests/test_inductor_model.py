import math
from pathlib import Path

import pytest

from waitlessrf.models import inductor
from waitlessrf.models.inductor import ModelError, Segment
from waitlessrf.request import RequestError

ROOT = Path(__file__).resolve().parent.parent
PH = 1e-12

SMALL_CENTRE_TAP = """type = "spiral"
shape = "octagon"
outer_diameter = "200u"
width = "6u"
spacing = "2u"
turns = 3
centre_tap = true
ring = "ptap"
"""


def bar(start, end, width=10.0, thickness=3.0, height=0.0, layer="TopMetal2"):
    return Segment(start, end, width, thickness, layer, height)


def filament(start, end, height=0.0):
    return bar(start, end, 1e-3, 1e-3, height)


@pytest.fixture(scope="module")
def small_centre_tap(tmp_path_factory):
    path = tmp_path_factory.mktemp("requests") / "small_ct.toml"
    path.write_text(SMALL_CENTRE_TAP)
    return inductor.model(path)


def test_bar_self_inductance_by_hand():
    # Greenhouse, l in cm: L = 2 l (ln(2 l / (w + t)) + 0.50049 + (w + t) / (3 l)) nH
    # l = 0.01 cm, w + t = 13 um: 0.02 (2.733368 + 0.50049 + 0.043333) = 0.065544 nH
    value = inductor.self_inductance(bar((0, 0), (100, 0)))
    assert value == pytest.approx(65.544 * PH, rel=2e-3)


def test_cross_section_gmd_by_hand():
    # Grover: a square of side a has a GMD of 0.44705 a, a thin strip of width w one of exp(-3/2) w
    assert inductor.geometric_mean_distance(0, 0, 1, 1, 1, 1) == pytest.approx(0.44705, rel=1e-4)
    assert inductor.geometric_mean_distance(0, 0, 1, 1e-4, 1, 1e-4) == pytest.approx(math.exp(-1.5), rel=1e-3)
    assert inductor.geometric_mean_distance(400, 0, 2, 1, 2, 1) == pytest.approx(400, rel=1e-5)


def test_parallel_filaments_by_hand():
    # Grover, l = 100 um, d = 10 um: (mu0 / 2 pi) l (ln(l/d + sqrt(1 + l²/d²)) - sqrt(1 + d²/l²) + d/l)
    # = 2e-7 H/m * 100e-6 m * (2.998223 - 1.004988 + 0.1) = 41.865 pH
    assert inductor.parallel_filaments(0, 100, 0, 100, 10) == pytest.approx(41.865 * PH, rel=1e-4)


@pytest.mark.parametrize("b_start, b_end, hand", [
    ((0, 10), (100, 10), 41.865),
    # a from 0 to 100, b from 30 to 80 at 20 um: 1e-13 H/um (f(70) + f(-80) - f(20) - f(-30)), f(u) = u asinh(u/d) - sqrt(u² + d²)
    ((30, 20), (80, 20), 16.078),
])
def test_neumann_reproduces_parallel_closed_form(b_start, b_end, hand):
    a, b = filament((0, 0), (100, 0)), filament(b_start, b_end)
    closed = inductor.parallel_mutual(a, b)
    assert closed == pytest.approx(hand * PH, rel=1e-4)
    assert inductor.neumann(a, b) == pytest.approx(closed, rel=1e-3)


def test_neumann_of_filaments_meeting_at_45_degrees():
    # Grover: M = (mu0 / 4 pi) cos(45°) 2 (l atanh(m / (l + R)) + m atanh(l / (m + R))), l = 100, m = 50,
    # R = 139.897 um between the far ends: 1e-13 H/um * 0.707107 * 100.8477 um = 7.1310 pH
    a = filament((0, 0), (100, 0))
    b = filament((100, 0), (100 + 50 / math.sqrt(2), 50 / math.sqrt(2)))
    assert inductor.neumann(a, b) == pytest.approx(7.1310 * PH, rel=1e-4)
    assert inductor.partial_inductance(a, b) == pytest.approx(7.1310 * PH, rel=1e-4)


def test_neumann_of_bars_at_45_degrees_apart():
    # the split and the Gauss rule against a fine midpoint sum of the same integral
    a, b = bar((0, 0), (100, 0)), bar((-20, 15), (60, 95), height=5.3)
    p0, p1 = a.points
    q0, q1 = b.points
    steps = 400
    total = 0.0
    for i in range(steps):
        x = inductor._lerp(p0, p1, (i + 0.5) / steps)
        for j in range(steps):
            total += 1 / math.dist(x, inductor._lerp(q0, q1, (j + 0.5) / steps))
    brute = 1e-7 * 1e-6 * math.cos(math.pi / 4) * total * a.length * b.length / steps ** 2
    assert inductor.neumann(a, b) == pytest.approx(brute, rel=1e-4)


@pytest.mark.parametrize("b", [
    bar((50, -40), (50, 40)),
    bar((120, 0), (120, 70)),
    bar((50, -40), (50, 40), height=-5.3, layer="TopMetal1"),
])
def test_perpendicular_segments_give_zero(b):
    assert inductor.partial_inductance(bar((0, 0), (100, 0)), b) == 0.0


def test_antiparallel_segments_give_negative_mutual():
    a = bar((0, 0), (100, 0))
    forward, backward = bar((0, 21), (100, 21)), bar((100, 21), (0, 21))
    assert inductor.partial_inductance(a, forward) > 0
    assert inductor.partial_inductance(a, backward) == pytest.approx(-inductor.partial_inductance(a, forward), rel=1e-12)
    assert inductor.neumann(filament((0, 0), (100, 0)), filament((100, 10), (0, 10))) == pytest.approx(-41.865 * PH, rel=1e-3)


def test_square_spiral_against_current_sheet():
    coil = inductor.model(ROOT / "requests" / "spiral_1n.toml")

    # d_in = 132 - 2 (2.5 * 10 + 1.5 * 2) = 76 um, d_avg = 104 um, rho = 56 / 208 = 0.269231;
    # mu0 6.25 * 104e-6 * 1.27 / 2 * (ln(2.07 / rho) + 0.18 rho + 0.13 rho²) = 5.186770e-10 * 2.097623 H
    assert inductor.current_sheet(coil.data) == pytest.approx(1.0880e-9, rel=1e-4)
    assert abs(inductor.agreement(coil)) < 0.10
    assert coil.total_inductance == pytest.approx(1e-9, rel=0.10)


def test_segment_resistance_by_hand():
    values = inductor.default_kit()
    metal = values.metals["TopMetal2"]
    segment = bar((0, 0), (100, 0))

    # the kit's 11 mohm per square and 3 um: 10 squares are 0.110 ohm
    assert metal.sheet == pytest.approx(0.011)
    assert metal.thickness == pytest.approx(3.0)
    assert inductor.segment_resistance(segment, metal, 0) == pytest.approx(0.110)

    # sigma = 1 / (0.011 * 3e-6) = 3.0303e7 S/m; at 1 kHz delta = 2.891 mm and R = Rdc (1 + t / 2 delta)
    assert inductor.segment_resistance(segment, metal, 1e3) == pytest.approx(0.110 * (1 + 5.19e-4), rel=1e-5)

    # at 10 GHz delta = 0.91428 um: 100e-6 / (10e-6 * 3.0303e7 * 0.91428e-6 * (1 - exp(-3.2813))) = 0.37504 ohm
    assert inductor.segment_resistance(segment, metal, 1e10) == pytest.approx(0.37504, rel=1e-4)


def test_kit_values_by_hand():
    values = inductor.default_kit()

    # TopMetal1 top to TopMetal2 bottom: 4.8 - 2.0 um of 4.1; eps0 4.1 / 2.8 um = 12.965 aF/um², as Magic's overlap rule
    assert values.coupling == pytest.approx(12.965e-18, rel=1e-4)
    assert values.metals["TopMetal2"].area == pytest.approx(3.233e-18)
    assert values.metals["TopMetal2"].perimeter == pytest.approx(31.175e-18)
    assert values.via_ohm == pytest.approx(1.1)

    # 50 ohm cm through 20 um: 1 / (5e5 ohm um * 20 um) = 1e-7 S/um²; eps0 11.9 / 20 um = 5.268 aF/um²
    assert values.resistivity == pytest.approx(50)
    assert values.gsub == pytest.approx(1e-7)
    assert values.csub == pytest.approx(5.268e-18, rel=1e-3)


def test_low_frequency_impedance_by_hand():
    coil = inductor.model(ROOT / "requests" / "spiral_rsm.toml")
    z = inductor.impedance(coil, 1e7)
    assert z.real == pytest.approx(coil.resistance(0)[0], rel=1e-3)
    assert z.imag == pytest.approx(2 * math.pi * 1e7 * coil.total_inductance, rel=1e-3)


def test_skin_branch_meets_the_closed_form_at_both_fit_frequencies():
    coil = inductor.model(ROOT / "requests" / "spiral_rsm.toml")
    for frequency in inductor.SKIN_FIT_HZ:
        assert coil.series(frequency)[0].real == pytest.approx(coil.resistance(frequency)[0], rel=1e-9)
    assert coil.series(1e6)[0].real == pytest.approx(coil.resistance(0)[0], rel=1e-6)
    low, high = inductor.SKIN_FIT_HZ
    assert coil.resistance(0)[0] < coil.series(low / 2)[0].real < coil.series(low)[0].real
    assert coil.series(low)[0].real < coil.series(5e9)[0].real < coil.series(high)[0].real


def test_skin_branch_that_cannot_follow_fails(monkeypatch):
    coil = inductor.model(ROOT / "requests" / "spiral_rsm.toml")
    monkeypatch.setattr(type(coil), "resistance", lambda self, frequency: [1.0 + (frequency > 5e9)])
    with pytest.raises(ModelError, match="can't follow"):
        coil.skin_branches()


def test_device_line_and_extracted_netlist(small_centre_tap):
    coil = inductor.model(ROOT / "requests" / "spiral_rsm.toml")
    line = inductor.device_line(coil)
    assert line.startswith("XL1 p1 p2 sub inductor2 w=19u s=2u d=178u nr_r=2.5 l=")
    text = inductor.extracted(coil, "spiral_rsm")
    assert ".subckt spiral_rsm p1 p2 sub" in text
    assert text.count("Cox_") == 2 and text.count("Rsub_") == 2

    tapped = inductor.extracted(small_centre_tap, "small_ct")
    assert ".subckt small_ct p1 p2 ct sub" in tapped
    assert "XL1 p1 p2 ct sub inductor3 w=6u s=2u d=156u nr_r=3 l_a=" in tapped
    assert tapped.count("Cox_") == 3


def test_centre_tapped_halves(small_centre_tap):
    coil = small_centre_tap
    for winding in coil.windings:
        for a, b in zip(winding.segments, winding.segments[1:]):
            assert a.end == b.start
    assert coil.windings[0].segments[0].start == (-4.0, -97.0)
    assert coil.windings[0].segments[-1].end == coil.windings[1].segments[0].start == (0.0, 81.0)
    assert coil.windings[1].segments[-1].end == (4.0, -97.0)
    assert coil.inductance[0][0] == pytest.approx(coil.inductance[1][1], rel=1e-3)
    assert 0 < coil.coupling < 1
    assert coil.total_inductance == pytest.approx(sum(sum(row) for row in coil.inductance))

    # two crossings of 6 by 6 um at 12.965 aF/um²
    assert coil.cs == pytest.approx(2 * 36 * 12.965e-18, rel=1e-4)


def test_spiral_underpass_overlap():
    coil = inductor.model(ROOT / "requests" / "spiral_rsm.toml")

    # the underpass leaves the top of track 2 and crosses tracks 1 and 0: two 19 by 19 um overlaps
    assert coil.cs == pytest.approx(2 * 19 * 19 * 12.965e-18, rel=1e-4)


@pytest.mark.parametrize("request_name, ground", [("spiral_rsm", "p2"), ("small_ct", "ct")])
def test_ngspice_agrees_with_python(tmp_path, small_centre_tap, request_name, ground):
    coil = small_centre_tap if request_name == "small_ct" else inductor.model(ROOT / "requests" / f"{request_name}.toml")
    simulated = inductor.ngspice_impedance(coil, tmp_path / "run", 2.5e9, ground)
    python = inductor.impedance(coil, 2.5e9, ground)
    assert abs(simulated - python) / abs(python) < 1e-5


def test_quality_peak_and_resonance():
    coil = inductor.model(ROOT / "requests" / "spiral_rsm.toml")
    peak, frequency = inductor.peak_quality(coil)
    resonance = inductor.self_resonance(coil)
    assert frequency < resonance
    assert inductor.impedance(coil, resonance * 0.999).imag > 0 > inductor.impedance(coil, resonance * 1.001).imag
    for nearby in (frequency * 0.9, frequency * 1.1):
        assert inductor.quality(coil, nearby) < peak


def copy_with(tmp_path, source, old, new):
    text = Path(source).read_text()
    assert old in text
    path = tmp_path / Path(source).name
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    (" resist (allm7)/metal7            11\n", "", r"no line 'resist \(allm7\)/metal7'"),
    (" resist (allm7)/metal7            11\n", " resist (allm7)/metal7            1l\n", "is not a number"),
    (" resist (allm6)/metal6            18\n", " resist (allm6)/metal6\n", "has no value"),
    (" defaultperimeter   allm7 metal7 31.175\n", "", "no line 'defaultperimeter allm7 metal7'"),
    (" defaultareacap     allm7 metal7 3.233\n", " defaultareacap     allm7 metal7 -3.233\n", "not a positive number"),
    ("style ngspice", "stile ngspice", "no extraction style"),
])
def test_garbled_magic_rules_fail(tmp_path, old, new, message):
    path = copy_with(tmp_path, inductor.extraction_file(), old, new)
    with pytest.raises(ModelError, match=message) as error:
        inductor.magic_rules(path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("old, new, message", [
    ("CONDUCTOR TopMetal2         {THICKNESS=3.0", "CONDUCTOR TopMetal2         {THICKNESS=3.O", "is not a number"),
    ("CONDUCTOR TopMetal2         {THICKNESS=3.0    WMIN=2.0 SMIN=2.0 RPSQ=0.011 }\n", "", "no CONDUCTOR TopMetal2"),
    ("DIELECTRIC oxTopMetal1	    {THICKNESS=4.8    ER=4.1 }", "DIELECTRIC oxTopMetal1 {THICKNESS=4.8 ER=4.1", "garbled"),
    ("DIELECTRIC oxTopMetal1	    {THICKNESS=4.8    ER=4.1 }", "DIELECTRIC oxTopMetal1 {THICKNESS=4.8}", "has no ER"),
    ("VIA TopVia2                 { FROM=TopMetal1 TO=TopMetal2  AREA=0.81   RPV=1.1 }\n", "", "no VIA TopVia2"),
    ("RPV=1.1 }", "RPV= }", "garbled"),
])
def test_garbled_itf_fails(tmp_path, old, new, message):
    path = copy_with(tmp_path, inductor.itf_file(), old, new)
    with pytest.raises(ModelError, match=message) as error:
        inductor.itf_stack(path)
    assert str(path) in str(error.value)


def test_garbled_drc_rules_fail(tmp_path):
    path = copy_with(tmp_path, inductor.drc_rules_file(), '"TV2_b"', '"TV2_x"')
    with pytest.raises(ModelError, match="no TV2_b"):
        inductor.via_rules(path)
    path.write_text("{")
    with pytest.raises(ModelError, match="not a DRC rule file"):
        inductor.via_rules(path)


@pytest.mark.parametrize("reader", [inductor.magic_rules, inductor.itf_stack, inductor.via_rules])
def test_missing_kit_file_fails(tmp_path, reader):
    with pytest.raises(ModelError, match="nokit.*can't be read"):
        reader(tmp_path / "nokit")


@pytest.mark.parametrize("text, field", [
    (SMALL_CENTRE_TAP.replace("turns = 3", "turns = 2.5"), "turns"),
    (SMALL_CENTRE_TAP.replace('width = "6u"', 'width = "six"'), "width"),
    (SMALL_CENTRE_TAP.replace('shape = "octagon"', 'shape = "circle"'), "shape"),
    (SMALL_CENTRE_TAP.replace("centre_tap = true", "centre_tap = yes"), "file"),
    (SMALL_CENTRE_TAP.replace('outer_diameter = "200u"\n', ""), "outer_diameter"),
])
def test_garbled_request_fails(tmp_path, text, field):
    path = tmp_path / "garbled.toml"
    path.write_text(text)
    with pytest.raises(RequestError) as error:
        inductor.model(path)
    assert error.value.field == field


def test_other_request_type_fails():
    with pytest.raises(ModelError, match="not a spiral"):
        inductor.model(ROOT / "requests" / "cap_array_1p.toml")
