import os
from pathlib import Path

KIT = "ihp-sg13g2"
MANUFACTURING_GRID_NM = 5
PLACEMENT_GRID_NM = 50

# model names as the kit's ngspice library and LVS deck spell them
MOS_DEVICES = {
    "sg13_lv_nmos": {"pcell": "nmos", "well": None},
    "sg13_lv_pmos": {"pcell": "pmos", "well": "nwell"},
}
HBT_DEVICES = {
    "npn13G2": {"pcell": "npn13G2"},
}
RES_DEVICES = {
    "rppd": {"pcell": "rppd"},
    "rsil": {"pcell": "rsil"},
}
CAP_DEVICES = {
    "cap_cmim": {"pcell": "cmim"},
}

# ranges of the kit's PCells and models, in nm
MOS_FINGER_WIDTH_NM = (150, 10000)
MOS_LENGTH_NM = (130, 10000)
MOS_FINGERS = (1, 32)
NPN_EMITTERS = (1, 10)
NPN_EMITTER_LENGTH_NM = 900
NPN_EMITTER_WIDTH_NM = 70
RES_WIDTH_NM = (500, 10000)
RES_LENGTH_NM = (500, 100000)
MIM_SIDE_NM = (1140, 75000)

# spiral on TopMetal2: TM2.a and TM2.b at the low end. Slt.c.TM2 asks for slits in lines wider than
# 30 um, and a diagonal drawn on the grid comes out up to 7 nm wider than asked, so 29 um is the top.
SPIRAL_WIDTH_NM = (2000, 29000)
SPIRAL_SPACING_NM = (2000, 50000)
SPIRAL_DIAMETER_NM = (20000, 1000000)
SPIRAL_TURNS = (1, 10)
SPIRAL_RINGS = (2, 8)
SPIRAL_SHAPES = ("octagon", "square")

# an inner diameter under a fifth of the outer adds series resistance and little inductance
SPIRAL_INNER_FRACTION = 0.2

# Under 2.4 um the cmim PCell fits one Vmim across the side and draws its TopMetal1 1.26 um
# wide, below the 1.64 um of TM1.a. Sides of 2.4 to 75 um keep a unit inside MIM.f and MIM.g.
MIM_SMALLEST_DRAWN_SIDE_NM = 2400


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise RuntimeError(f"{path} does not exist")
    return path


def klayout_path():
    return pdk_root() / "libs.tech" / "klayout"


def magicrc():
    return pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def xschemrc():
    return pdk_root() / "libs.tech" / "xschem" / "xschemrc"


def tool_env():
    env = dict(os.environ)
    env["PDK"] = KIT
    env["KLAYOUT_PATH"] = str(klayout_path())
    return env
