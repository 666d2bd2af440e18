# ------------------------------------------------------------------
# comparator.py   device sizes of the crossing comparator
# ------------------------------------------------------------------
from tdc.sizing import fet, snap

REFERENCE_CURRENT = 10e-6
TAIL_CURRENT = 20e-6
BLEED_CURRENT = 5e-6
MIN_WIDTH = 0.42


def sizes(tables):
    result = {}

    # bias diode and its copies
    diode = snap(REFERENCE_CURRENT / tables.current_density("nfet_01v8", gm_id=9.5, length=1.0), 1.0)
    result["XM1"] = fet(diode, 1.0)
    result["XM3"] = fet(diode * TAIL_CURRENT / REFERENCE_CURRENT, 1.0)
    result["XM15"] = fet(diode * BLEED_CURRENT / REFERENCE_CURRENT, 1.0)
    result["XM16"] = fet(diode * BLEED_CURRENT / REFERENCE_CURRENT, 1.0)

    # input pair, lvt in weak inversion for gain and headroom at ss
    pair = snap(TAIL_CURRENT / 2 / tables.current_density("nfet_01v8_lvt", gm_id=17.5, length=0.5), 1.0)
    result["XM4"] = fet(pair, 0.5)
    result["XM5"] = fet(pair, 0.5)

    # diode loads at high density keep the first-stage poles fast
    load_current = TAIL_CURRENT / 2 + BLEED_CURRENT
    load = snap(load_current / tables.current_density("pfet_01v8_lvt", gm_id=4.0, length=0.35), 0.5)
    result["XM6"] = fet(load, 0.35)
    result["XM7"] = fet(load, 0.35)

    # second stage mirrors the loads 1.5 to 1
    result["XM10"] = fet(1.5 * load, 0.35)
    result["XM11"] = fet(1.5 * load, 0.35)
    result["XM12"] = fet(0.5, 0.5)
    result["XM13"] = fet(0.5, 0.5)

    # power-down pulls
    for name in ("XM2", "XM8", "XM9", "XM14"):
        result[name] = fet(MIN_WIDTH, 0.15)

    return result
