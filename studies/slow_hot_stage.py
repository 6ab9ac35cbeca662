import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from waitlessrf import ngspice  # noqa: E402

FOLDER = ROOT / "build" / "studies" / "slow_hot_stage"
UNITS = 24
RF_SLOW_COLD = 363.0

CORNERS = {
    "slow_cold": {"mos": "mos_ss", "res": "res_wcs", "hbt": "hbt_wcs", "temp": -40},
    "slow_hot": {"mos": "mos_ss", "res": "res_wcs", "hbt": "hbt_wcs", "temp": 125},
    "fast_hot": {"mos": "mos_ff", "res": "res_bcs", "hbt": "hbt_bcs", "temp": 125},
}
CASES = [("slow_cold", 3.5), ("slow_hot", 3.5), ("fast_hot", 4.3), ("fast_hot", 4.66)]


def rppd(corner):
    values = CORNERS[corner]
    return ngspice.run(FOLDER, f"rppd_{corner}", f"""rppd value
.lib cornerRES.lib {values['res']}
.temp {values['temp']}
V1 a 0 1
X1 a 0 0 rppd w=2u l=10u
.control
set num_threads=1
op
let ohms = -1 / i(V1)
echo "ohms = $&ohms"
.endc
.end
""", ["ohms"])["ohms"]


def stage(corner, current_ma, rf):
    values = CORNERS[corner]
    units = "\n".join(f"XQ{index} c b 0 0 npn13G2 Nx=1" for index in range(1, UNITS + 1))
    # ideal load, feedback resistor and coupling capacitors, as the second review assumed
    return ngspice.run(FOLDER, f"stage_{corner}_{current_ma}", f"""common-emitter stage of {UNITS} npn13G2 units
.lib cornerMOSlv.lib {values['mos']}
.lib cornerRES.lib {values['res']}
.lib cornerHBT.lib {values['hbt']}
.temp {values['temp']}
Iload 0 c {current_ma}m
Rf c b {rf}
{units}
Vs source 0 dc 0 ac 1
Rs source p1 50
Cin p1 b 1n
Cout c p2 1n
Rl p2 0 50
.control
set num_threads=1
op
let vc = v(c)
echo "vc = $&vc"
ac lin 71 3.1G 4.85G
let s21 = db(2 * v(p2))
let s11 = db(2 * v(p1) - 1)
meas ac s21_min_db min s21
meas ac s11_max_db max s11
.endc
.end
""", ["vc", "s21_min_db", "s11_max_db"])


def pmos_shortfall(length):
    """Load PMOS current at 0.25 V source-drain against 0.62 V, at slow_cold with the gate line at 0.52 V."""
    return ngspice.run(FOLDER, f"pmos_{length}", f"""load PMOS at two drain voltages
.lib cornerMOSlv.lib mos_ss
.temp -40
Vs s 0 1.14
Vg g 0 0.52
Vd d 0 0.89
XM1 d g s s sg13_lv_pmos w=10u l={length}u ng=1
.control
set num_threads=1
op
let low = -i(Vd)
alter Vd 0.52
op
let shortfall = 100 * (1 - op1.low / -i(Vd))
echo "shortfall_pct = $&shortfall"
.endc
.end
""", ["shortfall_pct"])["shortfall_pct"]


def nmos_share(mos, temp):
    """Drain current of a weak-inversion core NMOS (W/L 400) 150 mV below the gate voltage that carries 50 uA, as a share."""
    return ngspice.run(FOLDER, f"nmos_{mos}_{temp}", f"""core NMOS 150 mV below its operating gate voltage
.lib cornerMOSlv.lib {mos}
.temp {temp}
Vd d 0 0.5
Vg g 0 0
XM1 d g 0 0 sg13_lv_nmos w=200u l=0.5u ng=10
.control
set num_threads=1
dc Vg 0 0.9 0.001
let id = -i(Vd)
meas dc vgate find v(g) when id=50u
let vlow = vgate - 0.15
meas dc ilow find id at=vlow
let share = 100 * ilow / 50u
echo "share_pct = $&share"
.endc
.end
""", ["share_pct"])["share_pct"]


def main():
    ngspice.fresh_folder(FOLDER)

    reference = rppd("slow_cold")
    print("| corner | Ic | RF | Vc | S21 least | S11 greatest |")
    print("|---|---|---|---|---|---|")
    for corner, current in CASES:
        rf = RF_SLOW_COLD * rppd(corner) / reference
        result = stage(corner, current, rf)
        print(f"| {corner} | {current} mA | {rf:.0f} ohm | {result['vc']:.3f} V | "
              f"{result['s21_min_db']:.2f} dB | {result['s11_max_db']:.2f} dB |")

    print()
    print("| load PMOS L | current short at 0.25 V against 0.62 V |")
    print("|---|---|")
    for length in (0.13, 0.3, 0.5, 1.0, 2.0):
        print(f"| {length} um | {pmos_shortfall(length):.1f} % |")

    print()
    print("| corner | core NMOS current 150 mV low, share of 50 uA |")
    print("|---|---|")
    for label, mos, temp in (("tt", "mos_tt", 27), ("slow_cold", "mos_ss", -40)):
        print(f"| {label} | {nmos_share(mos, temp):.2f} % |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
