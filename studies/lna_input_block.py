import copy
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from waitlessrf import figures, ngspice  # noqa: E402
from waitlessrf.blocks import kit_models, lna  # noqa: E402

FOLDER = ROOT / "build" / "studies" / "lna_input_block"

# input blocks of 16, 12, 12 and 6 units, about 15, 12, 10 and 4 pF
BLOCKS = [
    {"w": "25u", "l": "25u", "rows": 4, "columns": 4},
    {"w": "25.8u", "l": "25.8u", "rows": 4, "columns": 3},
    {"w": "23.1u", "l": "23.1u", "rows": 4, "columns": 3},
    {"w": "20.4u", "l": "20.4u", "rows": 3, "columns": 2},
]
WAKE_CORNERS = ("slow_cold", "fast_hot")


def main():
    base = lna.load()
    every = kit_models.corners(*lna.CONFIGS, lna.CROSSINGS)
    print("| input block | mu least | where | S11 greatest | t_amp without precharge |")
    print("|---|---|---|---|---|")
    for number, block in enumerate(BLOCKS):
        design = lna.Design(copy.deepcopy(base.data))
        design.data["input_block"] = block
        picofarads = design.capacitance("input", every["tt"]) * 1e12
        predicted = {name: lna.predict(design, corner) for name, corner in every.items()}
        worst_mu = min(predicted, key=lambda name: predicted[name]["mu_min"])
        worst_s11 = max(value["s11_max_db"] for value in predicted.values())

        netlist = lna.write_netlists(design, FOLDER / f"block{number}") / "lna_core.spice"
        wake = []
        for name in WAKE_CORNERS:
            run = FOLDER / f"block{number}_{name}"
            # a pulse of 1 ps leaves the precharge switch off
            result = ngspice.run_bench(run, ROOT / "benches" / "t_amp.sp", [netlist], every[name], {"precharge_ns": 0.001})
            if result.returncode:
                raise ngspice.SimulationError(f"{run}: ngspice exited {result.returncode}")
            wake.append(f"{figures.reader('t_amp')(run)['t_amp_ns']:g} ns at {name}")
        print(f"| {picofarads:.2f} pF | {predicted[worst_mu]['mu_min']:.3f} | {worst_mu} | {worst_s11:.2f} dB | {', '.join(wake)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
