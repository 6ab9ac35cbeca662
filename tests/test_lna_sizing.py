import copy
import math
import re

import pytest

from conftest import ROOT, run_deck
from waitlessrf import figures, ngspice
from waitlessrf.blocks import cascade, kit_models, lna


@pytest.fixture(scope="module")
def design():
    return lna.load()


@pytest.fixture(scope="module")
def corners():
    return kit_models.corners(*lna.CONFIGS, lna.CROSSINGS)


def measure_rppd(folder, corner, w_um, l_um, temp):
    ngspice.fresh_folder(folder)
    return ngspice.run(folder, "rppd", f"""rppd
{corner.libraries()}
.temp {temp}
V1 a 0 1
X1 a 0 0 rppd w={w_um}u l={l_um}u b=0
.control
op
let ohms = -1 / i(V1)
echo "ohms = $&ohms"
.endc
.end
""", ["ohms"])["ohms"]


@pytest.mark.parametrize("name, temp", [("tt", 27.0), ("slow_cold", -40.0), ("fast_hot", 125.0), ("slow_hot", 125.0)])
def test_rppd_against_ngspice(tmp_path, corners, name, temp):
    corner = corners[name]
    assert kit_models.rppd_ohms(corner, 1.0, 8.37, temp) == pytest.approx(measure_rppd(tmp_path, corner, 1.0, 8.37, temp), rel=1e-3)


def test_cmim_against_ngspice(tmp_path, corners):
    corner = corners["slow_cold"]
    ngspice.fresh_folder(tmp_path)
    farads = ngspice.run(tmp_path, "cmim", f"""cmim
{corner.libraries()}
.temp {corner.temp}
V1 a 0 dc 0 ac 1
X1 a 0 cap_cmim w=25u l=25u
.control
ac lin 1 1e6 1e6
let farads = -imag(i(V1)) / (2 * 3.14159265358979 * 1e6)
echo "farads = $&farads"
.endc
.end
""", ["farads"])["farads"]
    assert kit_models.cmim_farads(corner, 25.0, 25.0) == pytest.approx(farads, rel=1e-3)


def test_npn_resistances_by_hand(corners):
    # 7.13 ohm times 4/Nx, the wcs factor 1.27 and (233.15/300.15)**-0.42 at -40 C
    emitter, _ = kit_models.npn_resistances(corners["tt"])
    assert emitter == pytest.approx(7.13 * 4)
    emitter, _ = kit_models.npn_resistances(corners["slow_cold"])
    assert emitter == pytest.approx(7.13 * 4 * 1.27 * (233.15 / 300.15) ** -0.42, rel=1e-6)


@pytest.mark.parametrize("broken", ["garbled sheet", "no rppd card"])
def test_broken_model_file_fails(tmp_path, monkeypatch, corners, broken):
    kit = kit_models.models_folder()
    (tmp_path / "cornerRES.lib").write_text((kit / "cornerRES.lib").read_text())
    (tmp_path / "resistors_mod.lib").write_text((kit / "resistors_mod.lib").read_text())
    if broken == "garbled sheet":
        (tmp_path / "cornerRES.lib").write_text(".LIB res_typ\n.param rsh_rppd = garbled\n.ENDL res_typ\n")
    else:
        (tmp_path / "resistors_mod.lib").write_text("* no cards\n")
    monkeypatch.setattr(kit_models, "models_folder", lambda: tmp_path)
    kit_models._card.cache_clear()
    try:
        with pytest.raises(kit_models.KitModelError, match="rsh_rppd" if broken == "garbled sheet" else "no rppd"):
            kit_models.rppd_ohms(corners["tt"], 1.0, 8.0)
    finally:
        kit_models._card.cache_clear()


def test_missing_corner_config_fails(tmp_path):
    with pytest.raises(kit_models.KitModelError):
        kit_models.corners(str(tmp_path / "nothing.toml"))


def test_attenuator_by_hand():
    """A matched 50 ohm pi attenuator of 6 dB: S21 0.5, S11 0, mu 4, and a noise factor equal to the loss at 290 K."""
    loss = 10 ** (6 / 10)
    k = math.sqrt(loss)
    shunt = 50 * (k + 1) / (k - 1)
    series = 50 * (loss - 1) / (2 * k)
    network = cascade.Network()
    for a, b, ohms in (("rfin", "0", shunt), ("rfin", "rfout", series), ("rfout", "0", shunt)):
        network.conductance(a, b, 1 / ohms, cascade.REFERENCE_KELVIN)
    s = cascade.s_parameters(network, 1e9)
    assert abs(s[1, 0]) == pytest.approx(1 / k, rel=1e-9)
    assert abs(s[0, 0]) < 1e-9
    assert min(cascade.stability(s)) == pytest.approx(loss, rel=1e-9)
    assert cascade.noise_factor(network, 1e9) == pytest.approx(loss, rel=1e-9)


def test_netlist(design):
    text = lna.core_netlist(design)
    assert re.search(r"(?m)^\.subckt lna_core rfin rfout gate line shift precharge_n vdd vss$", text)
    assert len(re.findall(r"(?m)^XMreference\d+ x line vdd vdd sg13_lv_pmos", text)) == design["loop"]["reference_units"]
    assert " m=" not in text
    q1 = text.split(".subckt lna_core_q1")[1].split(".ends")[0]
    assert len(re.findall(r"(?m)^XQ\d+ c b e sub npn13G2", q1)) == design["stage1"]["units"]
    assert len(re.findall(r"(?m)^XQ\d+ cr br e sub npn13G2", q1)) == 1
    load1 = text.split(".subckt lna_core_load1")[1].split(".ends")[0]
    assert len(re.findall(r"(?m)^XM\d+ d_out1 g s b sg13_lv_pmos", load1)) == design["stage1"]["load"]["units"]


@pytest.mark.parametrize("part, value, message", [
    (("stage1", "units"), 21, "odd"),
    (("stage1", "feedback", "connection"), "both", "series or parallel"),
    (("input_block", "rows"), 0, "outside"),
])
def test_bad_parameters_fail(design, part, value, message):
    data = copy.deepcopy(design.data)
    place = data
    for key in part[:-1]:
        place = place[key]
    place[part[-1]] = value
    with pytest.raises(lna.DesignError, match=message):
        lna.core_netlist(lna.Design(data))


def test_missing_or_garbled_parameters_fail(tmp_path):
    with pytest.raises(lna.DesignError, match="can't be read"):
        lna.load(tmp_path / "lna.toml")
    (tmp_path / "lna.toml").write_text("[stage1\nunits = 20\n")
    with pytest.raises(lna.DesignError, match="not valid TOML"):
        lna.load(tmp_path / "lna.toml")


def test_toml_round_trip(design, tmp_path):
    (tmp_path / "lna.toml").write_text(lna.toml_text(design))
    assert lna.load(tmp_path / "lna.toml").data == design.data
    assert lna.toml_text(design).splitlines()[0].startswith(f"# generated by {lna.GENERATOR}")


def test_committed_parameters_are_the_generator_output(design):
    assert (ROOT / "blocks" / "lna.toml").read_text() == lna.toml_text(design)


@pytest.mark.parametrize("name", ["slow_cold", "slow_hot"])
def test_prediction_against_schematic(tmp_path, core_netlist, design, corners, name):
    """The sizing code's S21, S11 and NF against the core's sp and noise benches, within 0.5 dB. The stand-in
    follows the sizing's current scale here, so the comparison holds the small-signal model alone."""
    corner = corners[name]
    predicted = lna.predict(design, corner)
    scale = {"reference_scale": design.current_scale(corner)}
    result, _ = run_deck(tmp_path / "sp", ROOT / "benches" / "sp_core.sp", [core_netlist], corner, scale)
    assert result.returncode == 0, result.stdout[-2000:]
    measured = figures.reader("sp")(tmp_path / "sp")
    result, _ = run_deck(tmp_path / "noise", ROOT / "benches" / "noise_core.sp", [core_netlist], corner, scale)
    assert result.returncode == 0, result.stdout[-2000:]
    measured |= figures.reader("noise")(tmp_path / "noise")
    for figure in ("s21_min_db", "s11_max_db", "nf_max_db"):
        assert predicted[figure] == pytest.approx(measured[figure], abs=0.5), figure


@pytest.fixture(scope="module")
def core_branches(tmp_path_factory, core_netlist, design, corners):
    """The core's branch bench with the stand-in at the sizing's current scale, run once a corner."""
    runs = {}

    def run(name):
        if name not in runs:
            corner = corners[name]
            scale = {"reference_scale": design.current_scale(corner)}
            result, measured = run_deck(tmp_path_factory.mktemp(f"branches_{name}"), ROOT / "benches" / "op_core.sp",
                                        [core_netlist], corner, scale)
            assert result.returncode == 0, result.stdout[-2000:]
            runs[name] = measured
        return runs[name]
    return run


@pytest.mark.parametrize("name", ["slow_cold", "fast_hot"])
def test_operating_point_against_schematic(core_branches, design, corners, name):
    """Collector voltages and the core's supply against the core's branch bench."""
    corner = corners[name]
    predicted = lna.predict(design, corner)
    supply = lna.supply_ma(design, corner)
    measured = core_branches(name)
    for stage in (1, 2):
        assert measured[f"vc{stage}_v"] == pytest.approx(predicted[f"vc{stage}_v"], abs=0.005)
    core = supply["load1"] + supply["load2"] + supply["replica_feed"] + supply["reference_copy"]
    assert measured["idd_ma"] == pytest.approx(core, rel=0.02)


# The sizing takes each load at its unit count times the unit current. With the load loop in the core, the
# loads run 0.5 to 1.3 % under that, and the replica's collector sits 1.5 to 2.7 mV under the first
# collector, because the shift device draws from it (doc/lna.rst, Sizing).
@pytest.mark.parametrize("name", ["slow_cold", pytest.param("fast_hot", marks=pytest.mark.xfail(
    strict=True, reason="listed miss: the core's load loop leaves the first load 1.1 % under the sizing's current at fast_hot"))])
def test_stage_currents_against_schematic(core_branches, design, corners, name):
    predicted = lna.predict(design, corners[name])
    measured = core_branches(name)
    for stage in (1, 2):
        assert measured[f"stage{stage}_ma"] == pytest.approx(predicted[f"stage{stage}_ma"], rel=0.01)
    assert measured["replica_v"] == pytest.approx(measured["vc1_v"], abs=0.002)


@pytest.mark.parametrize("bench, written", [("op", None), ("off", None), ("op_branches", None), ("off_branches", None),
                                            ("op_core", None), ("sp", "sp.txt"), ("sp_core", "sp.txt"), ("noise", "noise.txt"),
                                            ("noise_core", "noise.txt"), ("t_amp", "t_amp.txt"), ("wake", "wake.txt"),
                                            ("wake_sleeps", "wake_sleeps.txt")])
def test_bench_without_cells_fails(tmp_path, corners, bench, written):
    result, measured = run_deck(tmp_path, ROOT / "benches" / f"{bench}.sp", [], corners["tt"])
    assert result.returncode != 0 or "error" in (result.stdout + result.stderr).lower()
    assert not measured
    if written:
        assert not (tmp_path / written).exists()
