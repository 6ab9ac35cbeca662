from pathlib import Path

import pytest

from waitlessrf import ngspice

DIVIDER = """divider
V1 in 0 1
R1 in mid 1k
R2 mid 0 3k
.control
set num_threads=1
op
let v_mid = v(mid)
echo "v_mid = $&v_mid"
echo "label = abc"
.endc
.end
"""


@pytest.fixture
def folder(tmp_path):
    return ngspice.fresh_folder(tmp_path / "run")


def test_divider_by_hand(folder):
    assert ngspice.run(folder, "divider", DIVIDER, ["v_mid"]) == {"v_mid": pytest.approx(0.75)}


def test_measure_line_with_its_point(folder):
    deck = DIVIDER.replace("op\n", "dc V1 0 1 0.5\nmeas dc v_top max v(mid)\nop\n")
    assert ngspice.run(folder, "measure", deck, ["v_top"])["v_top"] == pytest.approx(0.75)


def test_missing_figure_fails(folder):
    with pytest.raises(ngspice.SimulationError, match="v_low not printed"):
        ngspice.run(folder, "divider", DIVIDER, ["v_mid", "v_low"])


def test_garbled_figure_fails(folder):
    with pytest.raises(ngspice.SimulationError, match="label = abc is not a number"):
        ngspice.run(folder, "divider", DIVIDER, ["label"])


def test_failed_run_fails(folder):
    with pytest.raises(ngspice.SimulationError, match="exited"):
        ngspice.run(folder, "broken", DIVIDER.replace("R2 mid 0 3k", "X2 mid 0 nosuch"), ["v_mid"])


def test_missing_ngspice_fails(folder, monkeypatch):
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(ngspice.SimulationError, match="not installed"):
        ngspice.run(folder, "divider", DIVIDER, ["v_mid"])


def test_aborted_bench_fails(tmp_path):
    from waitlessrf.blocks import kit_models

    corner = kit_models.corners("signoff/lna.limits.toml")["tt"]
    deck = Path(__file__).parent / "cases" / "benches" / "aborted_transient.sp"
    with pytest.raises(ngspice.SimulationError, match="aborted"):
        ngspice.run_bench(tmp_path / "run", deck, [], corner)
