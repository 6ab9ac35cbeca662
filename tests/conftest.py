import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)


def run_deck(folder, deck, cells, corner, params=None):
    """Run a bench deck as signoff composes it, and read the figures that it prints."""
    from waitlessrf import ngspice

    result = ngspice.run_bench(folder, deck, cells, corner, params)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result, figures


@pytest.fixture(scope="session")
def lna_netlists():
    """The cell netlists of lna, lna_core and lna_bias, written from blocks/lna.toml into build/, with the core
    benches' stand-in and the wake benches' schedules beside them."""
    from waitlessrf.blocks import lna

    build = lna.write_netlists(lna.load())
    return [build / "lna_core" / "lna_core.spice", build / "lna_bias" / "lna_bias.spice", build / "lna" / "lna.spice"]


@pytest.fixture(scope="session")
def core_netlist(lna_netlists):
    return lna_netlists[0]


@pytest.fixture(scope="session")
def bench_runs(tmp_path_factory):
    """Bench runs that more than one test reads, run once a session each. The tests only read the folder."""
    runs = {}

    def run(bench, cells, corner, params=None):
        key = (bench, tuple(str(cell) for cell in cells), corner, tuple(sorted((params or {}).items())))
        if key not in runs:
            folder = tmp_path_factory.mktemp(f"{bench}_{corner.name}")
            result, figures = run_deck(folder, ROOT / "benches" / f"{bench}.sp", cells, corner, params)
            runs[key] = folder, result, figures
        return runs[key]
    return run
