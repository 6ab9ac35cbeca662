import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from waitlessrf import ngspice  # noqa: E402
from waitlessrf.request import load  # noqa: E402

FOLDER = ROOT / "build" / "studies" / "mirror_mismatch_hand"
MIRRORS = ["mos_mirror_n114", "mos_mirror_p8"]
CORNERS = {"tt": ("mos_tt", 27), "slow_cold": ("mos_ss", -40)}
REFERENCE_A = 20e-6
VDD = 1.2
STEP = {"delvto": 1e-3, "factuo": 0.01, "w": 10e-9, "l": 10e-9}
FIGURES = ["gm_id", "systematic_pct"] + [f"s_{name}" for name in STEP]


class StudyError(Exception):
    pass


def coefficients(path, kind):
    """The kit's one-sigma mismatch coefficients of sg13_lv_KIND: delvto in V um and factuo in um, over sqrt(W L) in um², dw and dl in m."""
    path = Path(path)
    if not path.exists():
        raise StudyError(f"{path}: no such file")
    text = path.read_text()
    values = {}
    for name in ("delvto", "factuo", "dw", "dl"):
        match = re.search(rf"^\.param\s+sg13g2_lv_{kind}_{name}_mm\s*=\s*(\S+)", text, re.M)
        if not match:
            raise StudyError(f"{path}: no sg13g2_lv_{kind}_{name}_mm")
        values[name] = float(match[1])
    return values


def deck(request, corner):
    data = request.data
    library, temperature = CORNERS[corner]
    size = f"w={data['w_nm'] * data['fingers'] / 1000}u l={data['l_nm'] / 1000}u ng={data['fingers']}"
    device = data["device"]
    rail = "vdd" if device == "sg13_lv_pmos" else "0"
    source = "iref d 0" if device == "sg13_lv_pmos" else "iref 0 d"
    inner = f"n.xout.n{device}"
    steps = []
    for name, step in STEP.items():
        nominal = {"delvto": 0, "factuo": 1, "w": data["w_nm"] * data["fingers"] * 1e-9, "l": data["l_nm"] * 1e-9}[name]
        steps.append(f"""alter @{inner}[{name}] = {nominal + step}
op
let s_{name} = (abs(i(vout)) / op1.current - 1) / {step}
echo "s_{name} = $&s_{name}"
alter @{inner}[{name}] = {nominal}""")
    return f"""{request.name} unit at {corner}: a diode-connected reference and one output unit at vdd/2
.lib cornerMOSlv.lib {library}
.temp {temperature}
vdd vdd 0 {VDD}
{source} {REFERENCE_A}
xref d d {rail} {rail} {device} {size}
vout out 0 {VDD / 2}
xout out d {rail} {rail} {device} {size}
.control
set num_threads=1
op
let gm_id = @n.xref.n{device}[gm] / abs(@n.xref.n{device}[ids])
let current = abs(i(vout))
let systematic = 100 * (current / {REFERENCE_A} - 1)
echo "gm_id = $&gm_id"
echo "systematic_pct = $&systematic"
{chr(10).join(steps)}
.endc
.end
"""


def unit_sigma(figures, kit, area_um2):
    """One unit's relative current sigma from the threshold, current-factor, width and length terms."""
    terms = [figures["s_delvto"] * kit["delvto"] / math.sqrt(area_um2),
             figures["s_factuo"] * kit["factuo"] / math.sqrt(area_um2),
             figures["s_w"] * kit["dw"], figures["s_l"] * kit["dl"]]
    return math.sqrt(sum(term * term for term in terms))


def output_sigma(unit, units):
    """An output of `units` units against the one reference unit."""
    if units < 1:
        raise StudyError(f"an output of {units} units")
    return unit * math.sqrt(1 + 1 / units)


def main():
    ngspice.fresh_folder(FOLDER)
    lines = ["| Mirror | Output | Units | Corner | gm/Id 1/V | Unit sigma % | Output sigma % | 3 sigma % | Systematic % |",
             "|---|---|---|---|---|---|---|---|---|"]
    for cell in MIRRORS:
        request = load(ROOT / "requests" / f"{cell}.toml")
        data = request.data
        kit = coefficients(ngspice.models() / "sg13g2_moslv_mismatch.lib", data["device"].split("_")[-1])
        area = data["w_nm"] * data["fingers"] * data["l_nm"] / 1e6
        for corner in CORNERS:
            figures = ngspice.run(FOLDER, f"{cell}_{corner}", deck(request, corner), FIGURES)
            unit = unit_sigma(figures, kit, area)
            for index, units in enumerate(data["ratios"][1:], start=1):
                sigma = output_sigma(unit, units)
                lines.append(f"| {cell} | out{index} | {units} | {corner} | {figures['gm_id']:.2f} | {100 * unit:.2f} "
                             f"| {100 * sigma:.2f} | {300 * sigma:.1f} | {figures['systematic_pct']:+.2f} |")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (StudyError, ngspice.SimulationError) as error:
        sys.exit(f"mirror_mismatch_hand: {error}")
