import math
import re

import pytest

from conftest import ROOT, run_deck
from waitlessrf.blocks import kit_models, lna, lna_bias
from waitlessrf.figures import wake


@pytest.fixture(scope="module")
def design():
    return lna.load()


@pytest.fixture(scope="module")
def corners():
    return kit_models.corners(*lna.CONFIGS, lna.CROSSINGS)


def test_rref_length_sets_the_reference(design, corners):
    target = design.unit_current() / lna_bias.UNIT_TO_REFERENCE
    length = lna_bias.rref_length(target)
    assert lna_bias.reference_current(corners["tt"], length) == pytest.approx(target, rel=0.002)
    assert design["bias"]["rref"]["l"] == f"{length:g}u"


def test_rref_length_outside_its_range_fails(corners):
    typical = corners["tt"]
    highest = lna_bias.reference_current(typical, 2.0)
    lowest = lna_bias.reference_current(typical, 60.0)
    with pytest.raises(lna_bias.BiasError, match="outside"):
        lna_bias.rref_length(highest * 1.001)
    with pytest.raises(lna_bias.BiasError, match="outside"):
        lna_bias.rref_length(lowest * 0.999)


def test_reference_at_a_missing_corner_fails(corners):
    broken = kit_models.Corner("nokit", "nokit", "typ", "typ", "typ", 27.0, 1.2)
    with pytest.raises(kit_models.KitModelError, match="nokit"):
        lna_bias.reference_current(broken)


def test_filter_pole_by_hand(design, corners):
    """Rf and Cstart from the kit's rppd and cap_cmim values at tt put the gate line's pole near 25 MHz, with
    Cstart most of the line's capacitance (design review R6)."""
    typical = corners["tt"]
    fields = design["filter"]
    rf = kit_models.rppd_ohms(typical, 1.0, float(fields["rf"]["l"].rstrip("u")), 27.0)
    cstart = kit_models.cmim_farads(typical, 25.0, 25.0) * fields["cstart"]["units"]
    load = design["stage1"]["load"]
    unit = lna_bias.gate_unit_farads(float(load["w"].rstrip("u")), float(load["l"].rstrip("u")), load["fingers"])
    gates = (design.load_units(1) + 1 + design.load_units(2)) * unit
    assert cstart / (cstart + gates) >= lna_bias.CSTART_SHARE
    assert 1 / (2 * math.pi * rf * (cstart + gates)) == pytest.approx(25e6, rel=0.05)


def test_bias_netlist(design):
    text = lna_bias.bias_cell(design.data).text()
    assert re.search(r"(?m)^\.subckt lna_bias en gate line shift precharge_n vdd vss$", text)
    assert " m=" not in text
    # every path from the pulled-up gate line to vss passes an off switch in sleep (design review R14)
    assert re.search(r"(?m)^XMsink_on line on sink vss ", text)
    assert re.search(r"(?m)^XMboost gate boost boost_stack vss ", text)
    assert re.search(r"(?m)^XMboost_on boost_stack on vss vss ", text)
    assert len(re.findall(r"(?m)^XMsink\d+ sink nd vss vss ", text)) == design["loop"]["sink_units"]
    assert len(re.findall(r"(?m)^XMn2_\d+ pg na rref vss ", text)) == design["bias"]["ratio"]


SLEEP_STATES = {"gate": "vdd", "line": "vdd", "xbias.pg": "vdd", "xbias.sense": "vdd", "precharge_n": "vdd",
                "xbias.na": "0", "xbias.nd": "0", "shift": "0", "xbias.boost": "0", "xbias.bypass": "0",
                "xbias.delay_boost": "0", "xbias.delay_precharge": "0", "xbias.delay_bypass": "0"}


@pytest.mark.parametrize("name", ["tt", "fast_hot"])
def test_sleep_holds_every_node(tmp_path, lna_netlists, corners, name):
    """With en low the gate line, the beta multiplier, the start-up's sense node, the sinks and the timer
    sit at their rails (design review, second review case 3)."""
    corner = corners[name]
    prints = "\n".join(f'let n{index} = v(xdut.{node})\necho "n{index} = $&n{index}"' for index, node in enumerate(SLEEP_STATES))
    deck = tmp_path / "sleep.sp"
    deck.write_text(f"""lna nodes with en low
Vdd vdd 0 {{vdd}}
Ven en 0 0
Xdut rfin rfout en vdd 0 lna
Rsource rfin 0 50
Rload rfout 0 50
.control
set num_threads=1
op
{prints}
.endc
.end
""")
    result, printed = run_deck(tmp_path / "run", deck, lna_netlists, corner)
    assert result.returncode == 0, result.stdout[-2000:]
    for index, (node, rail) in enumerate(SLEEP_STATES.items()):
        expected = corner.vdd if rail == "vdd" else 0.0
        assert printed[f"n{index}"] == pytest.approx(expected, abs=0.02), node


@pytest.mark.parametrize("name", ["fast_hot", "slow_cold"])
def test_supply_against_schematic(tmp_path, lna_netlists, design, corners, name):
    """The sizing's supply count of every branch against the op bench, within 5 % (design review R12), and the
    op bench's supply equal to the branch bench's."""
    corner = corners[name]
    result, row = run_deck(tmp_path / "op", ROOT / "benches" / "op.sp", lna_netlists, corner)
    assert result.returncode == 0, result.stdout[-2000:]
    result, branches = run_deck(tmp_path / "branches", ROOT / "benches" / "op_branches.sp", lna_netlists, corner)
    assert result.returncode == 0, result.stdout[-2000:]
    assert row == {"idd_ma": pytest.approx(branches["idd_ma"], rel=1e-9)}
    assert row["idd_ma"] == pytest.approx(lna.supply_ma(design, corner)["total"], rel=0.05)
    for stage in (1, 2):
        assert abs(branches[f"stage{stage}_error_pct"]) < 5


def test_off_against_branches(tmp_path, lna_netlists, corners):
    corner = corners["fast_hot"]
    result, row = run_deck(tmp_path / "off", ROOT / "benches" / "off.sp", lna_netlists, corner)
    assert result.returncode == 0, result.stdout[-2000:]
    result, branches = run_deck(tmp_path / "branches", ROOT / "benches" / "off_branches.sp", lna_netlists, corner)
    assert result.returncode == 0, result.stdout[-2000:]
    assert row["idd_off_ua"] * 1000 == pytest.approx(branches["idd_off_na"], rel=1e-6)
    listed = [value for name, value in branches.items() if name not in ("idd_off_na", "rest_na")]
    assert all(value >= 0 for value in listed)
    assert sum(listed) + branches["rest_na"] == pytest.approx(branches["idd_off_na"], rel=1e-6)


@pytest.mark.parametrize("bench", wake.BENCHES)
def test_wake_deck_runs_to_the_schedule_end(lna_netlists, bench):
    assert (lna_netlists[2].parent / f"{bench}_schedule.spice").read_text() == wake.schedule_text(bench)
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert f"\n.include build/lna/{bench}_schedule.spice\n" in text
    stop = re.search(r"(?m)^tran \S+ (\S+)n ", text)
    assert stop and float(stop[1]) == pytest.approx(wake.stop_ns(bench), abs=1e-6)
    for name in (f"{bench}.txt", f"{bench}_ac.txt"):
        assert re.search(rf"(?m)^wrdata {re.escape(name)} v\(rfout\)$", text)


# test_envelope's test_bench reads the same t_amp run, so both stay on one worker
@pytest.mark.xdist_group("t_amp_slow_cold")
def test_wake_budget_against_the_first_edge(tmp_path, bench_runs, lna_netlists, design, corners):
    """At slow_cold the sizing's wake budget and the wake bench agree within a factor of 2."""
    corner = corners["slow_cold"]
    t_amp_folder, result, _ = bench_runs("t_amp", [lna_netlists[0]], corner)
    assert result.returncode == 0, result.stdout[-2000:]
    from waitlessrf.figures.envelope import t_amp_figures
    t_amp = t_amp_figures(t_amp_folder)["t_amp_ns"]
    budget, _ = lna_bias.wake_budget(design, corner, ROOT / "build", t_amp)

    folder = tmp_path / "wake"
    result, _ = run_deck(folder, ROOT / "benches" / "wake.sp", lna_netlists, corner)
    assert result.returncode == 0, result.stdout[-2000:]
    settle = wake.wake_figures(folder)["settle_ns"]
    assert 0.5 < budget["total"] / settle < 2, (budget, settle)


def test_kit_mismatch_coefficients():
    values = lna_bias.kit_mismatch()
    assert values[("sg13_lv_nmos", "delvto")] == pytest.approx(3.9e-3)
    assert values[("sg13_lv_pmos", "delvto")] == pytest.approx(2.2e-3)


@pytest.mark.parametrize("text, message", [(None, "can't be read"), (".param sg13g2_lv_nmos_delvto_mm = 0.0039\n", "no sg13g2_lv_nmos_factuo_mm")])
def test_missing_or_garbled_mismatch_library_fails(tmp_path, monkeypatch, text, message):
    if text is not None:
        (tmp_path / "sg13g2_moslv_mismatch.lib").write_text(text)
    monkeypatch.setattr(lna_bias.ngspice, "models", lambda: tmp_path)
    with pytest.raises(kit_models.KitModelError, match=message):
        lna_bias.kit_mismatch()
