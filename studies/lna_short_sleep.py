import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from waitlessrf import ngspice  # noqa: E402
from waitlessrf.blocks import lna  # noqa: E402
from waitlessrf.blocks.kit_models import corners  # noqa: E402
from waitlessrf.figures import read_vectors  # noqa: E402
from waitlessrf.figures.envelope import reference_db, settled_after, window_gains  # noqa: E402

FOLDER = ROOT / "build" / "studies" / "lna_short_sleep"
CORNERS = ("slow_cold", "tt", "fast_hot")
SLEEPS_NS = (0.5, 1.0, 2.0, 5.0)
FALL_NS = 2.0
WINDOW_NS = 100.0

# The amplifier runs from its operating point with en high, sleeps briefly at 2 ns and wakes again, the case
# of a receiver that sleeps between pulses only a few ns apart. The wake bench's sleeps start at 10 ns.
DECK = """lna gain at 4 GHz after a short sleep from steady operation
.param tone_emf={{2 * sqrt(2 * 50 * 1e-9)}}
Vdd vdd 0 {{vdd}}
Vselect select 0 1
Vschedule schedule 0 pwl(0 {{vdd}} {fall}n {{vdd}} {fall_end}n 0 {rise}n 0 {rise_end}n {{vdd}})
Ben en 0 V = v(select) > 0.5 ? v(vdd) : v(schedule)
Xdut rfin rfout en vdd 0 lna
Vtone source 0 dc 0 ac 1 sin(0 {{tone_emf}} 4G)
Rsource source rfin 50
Rload rfout 0 50
.control
set num_threads=1
op
ac lin 1 4G 4G
wrdata t_amp_ac.txt v(rfout)
alter vselect dc = 0
tran 5p {stop}n 0 5p
linearize v(rfout)
wrdata t_amp.txt v(rfout)
.endc
.end
"""


def settle_after_sleep(corner, sleep_ns, cells):
    folder = FOLDER / f"{corner.name}_{sleep_ns:g}"
    rise = FALL_NS + sleep_ns
    deck = FOLDER / f"deck_{sleep_ns:g}.sp"
    deck.write_text(DECK.format(fall=FALL_NS, fall_end=FALL_NS + 0.05, rise=rise, rise_end=rise + 0.05, stop=rise + WINDOW_NS))
    result = ngspice.run_bench(folder, deck, cells, corner, timeout=3600)
    if result.returncode != 0:
        raise SystemExit(f"{corner.name}, {sleep_ns:g} ns: ngspice failed\n{result.stdout[-1500:]}")
    time, (voltage,) = read_vectors(folder / "t_amp.txt", 1, False)
    ends, gains = window_gains(time, voltage, folder / "t_amp.txt", rise)
    return settled_after(ends, gains - reference_db(folder), WINDOW_NS)


def main():
    design = lna.load()
    build = lna.write_netlists(design)
    FOLDER.mkdir(parents=True, exist_ok=True)
    cells = [build / "lna_core" / "lna_core.spice", build / "lna_bias" / "lna_bias.spice", build / "lna" / "lna.spice"]
    table = corners(*lna.CONFIGS)
    print("`python3 studies/lna_short_sleep.py`\n")
    print("| corner | " + " | ".join(f"after {sleep:g} ns" for sleep in SLEEPS_NS) + " |")
    print("|---|" + "---|" * len(SLEEPS_NS))
    for name in CORNERS:
        settled = [settle_after_sleep(table[name], sleep, cells) for sleep in SLEEPS_NS]
        print(f"| {name} | " + " | ".join(f"{value:.2f} ns" for value in settled) + " |")


if __name__ == "__main__":
    main()
