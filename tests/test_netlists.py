from pathlib import Path

import pytest

from waitlessrf.primitives import BUILDERS, cap_array, guard_ring, hbt_array, hbt_pair, mos_mirror, res_array, spiral
from waitlessrf.request import load

ROOT = Path(__file__).resolve().parent.parent

# devices that each committed request implies, written out from its fields
DEVICES = {
    # 1 + 1 + 4 units and a dummy at each end
    "mos_mirror_n114": {"d_ref": 1, "d_out1": 1, "d_out2": 4, "dummy": 2},
    "mos_mirror_n114_min": {"d_ref": 1, "d_out1": 1, "d_out2": 4},
    "mos_mirror_p8": {"d_ref": 1, "d_out1": 8, "dummy": 2},
    # 5 by 5 places hold 24 units and the replica; a dummy column each side adds 10
    "hbt_array_24": {"c": 24, "cr": 1, "dummy": 10},
    # 3 by 5 places hold 12 units, the replica and 2 dummies; the dummy columns add 6
    "hbt_array_12": {"c": 12, "cr": 1, "dummy": 8},
    # 1 by 4 places and a dummy each side
    "hbt_pair_1to1": {"c1": 2, "c2": 2, "dummy": 2},
    # 3 by 3 places and a dummy column each side
    "hbt_pair_1to8": {"c1": 1, "c2": 8, "dummy": 6},
    "res_array_rf": {"p": 2, "dummy": 2},
    "res_array_rref": {"p": 1, "mid1": 1, "mid2": 1, "mid3": 1, "mid4": 1, "dummy": 2},
    "res_array_rsil": {"p": 1, "mid1": 1, "mid2": 1, "mid3": 1, "dummy": 2},
    "cap_array_5p": {"top": 16},
    "cap_array_1p": {"top": 4},
    "guard_ring_ptap": {},
    "guard_ring_ntap": {},
    # one inductor2 or inductor3 device, p1 first
    "spiral_rsm": {"p1": 1},
    "spiral_ct": {"p1": 1},
    "spiral_1n": {"p1": 1},
}
DUMMY_NODES = {"mos_mirror": "s", "hbt_array": "e", "hbt_pair": "e", "res_array": "sub"}


def committed():
    requests = [load(path) for path in sorted((ROOT / "requests").glob("*.toml"))]
    return [request for request in requests if request.type != "abutment"]


def first_nodes(subcircuit, kind):
    counts = {}
    for instance in subcircuit.instances:
        node = instance.nodes[0]
        if node == DUMMY_NODES.get(kind):
            node = "dummy"
        counts[node] = counts.get(node, 0) + 1
    return counts


def test_every_request_has_a_count():
    assert sorted(request.name for request in committed()) == sorted(DEVICES)


@pytest.mark.parametrize("request_", committed(), ids=lambda request: request.name)
def test_device_count(request_):
    subcircuit = BUILDERS[request_.type].netlist(request_)
    assert first_nodes(subcircuit, request_.type) == DEVICES[request_.name]


@pytest.mark.parametrize("request_", committed(), ids=lambda request: request.name)
def test_netlist_does_not_call_the_layout(monkeypatch, request_):
    def layout(*arguments, **keywords):
        raise AssertionError("the netlist called the layout code")

    for module, names in ((mos_mirror, ["placement", "load_cores", "build"]),
                          (hbt_array, ["placement", "draw", "read_core", "load_cores", "build"]),
                          (hbt_pair, ["placement", "build"]),
                          (res_array, ["slots", "load_cores", "build"]),
                          (cap_array, ["load_cores", "build"]),
                          (guard_ring, ["draw_ring", "build"]),
                          (spiral, ["tracks", "spiral_path", "outline", "draw_plain", "draw_tapped", "build"])):
        for name in names:
            monkeypatch.setattr(module, name, layout)
    BUILDERS[request_.type].netlist(request_)


@pytest.mark.parametrize("units", range(2, 49, 2))
def test_hbt_array_places_every_unit(units):
    rows, columns = hbt_array.grid(units)
    centre, active = hbt_array.placement(units, rows, columns, 6700, 7100)
    assert len(active) == units and centre not in active
    assert rows * columns >= units + 1


def test_units_past_the_places_stop():
    request = load(ROOT / "requests" / "hbt_array_24.toml")
    with pytest.raises(ValueError, match="hold fewer than the units"):
        hbt_array.units_netlist(request, hbt_array.PORTS, [(["c", "b"], 24), (["cr", "br"], 1)], 3, 3)


def test_layout_stops_when_it_places_another_count(monkeypatch, tmp_path):
    from waitlessrf.build import build

    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setattr(mos_mirror, "placement", lambda ratios: ["d_out1"] * (sum(ratios) - 1))
    with pytest.raises(ValueError, match="10 units placed for 11 devices in the netlist"):
        build(ROOT / "requests" / "mos_mirror_p8.toml", tmp_path)
