# ------------------------------------------------------------------
# comparator.py   device sizes of the crossing comparator
# ------------------------------------------------------------------
from math import sqrt

from tdc.sizing import fet, snap

REFERENCE_CURRENT = 10e-6
DIODE_SHARE = 0.25      # of ib per leg
# Three legs pull pb down from vdda after power-down three times as fast as one, so that the
# tails are within 2 % of their current before READY at ss_1v62_m40 with mismatch; copies of one
# leg keep the ratio to ib, and so the tail, at every corner.
DIODE_LEGS = 3
TAIL_CURRENT = 21e-6
MIN_WIDTH = 0.42
MIN_LENGTH = 0.15
OUTPUT_LOAD_FF = 23.0
OUTPUT_DELAY_PS = 45.0
PB_CAPACITANCE = 0.128e-12

# The 1 um PMOS diode runs at about half the density of the 5 um table
# device, so the tail ratio comes from simulation, not from the table.
TAIL_RATIO = 20


def sizes(tables):
    result = {}

    # bias diode and the PMOS diode it feeds
    diode = snap(REFERENCE_CURRENT / tables.current_density("nfet_01v8", gm_id=9.5, length=1.0), 1.0)
    result["XM1"] = fet(diode, 1.0)
    pdiode_current = REFERENCE_CURRENT * DIODE_SHARE
    pdiode = snap(pdiode_current / tables.current_density("pfet_01v8", gm_id=10.0, length=0.5), 0.5)
    for leg in "abc"[:DIODE_LEGS]:
        result[f"XM3{leg}"] = fet(diode * DIODE_SHARE, 1.0)
        result[f"XM4{leg}"] = fet(pdiode, 0.5)
    side = snap(sqrt(PB_CAPACITANCE / tables.mim_density), 1.0)
    result["XC1"] = fet(side, side)

    # tail and input pair, lvt for headroom at ss
    result["XM6"] = fet(pdiode * TAIL_RATIO, 0.5)
    pair = snap(TAIL_CURRENT / 2 / tables.current_density("pfet_01v8_lvt", gm_id=9.0, length=0.35), 1.0)
    result["XM7"] = fet(pair, 0.35)
    result["XM8"] = fet(pair, 0.35)

    # mirror load in weak inversion
    mirror = snap(TAIL_CURRENT / 2 / tables.current_density("nfet_01v8_lvt", gm_id=14.0, length=MIN_LENGTH), MIN_WIDTH)
    result["XM9"] = fet(mirror, MIN_LENGTH)
    result["XM10"] = fet(mirror, MIN_LENGTH)

    # output stage, skewed for the rising edge
    output = next(width for width in (0.42, 0.65, 1.0, 2.0, 4.0)
                  if tables.inverter_delay(width, OUTPUT_LOAD_FF) <= OUTPUT_DELAY_PS)
    result["XM14"] = fet(output, MIN_LENGTH)
    result["XM13"] = fet(snap(2.5 * output, 0.5), MIN_LENGTH)
    result["XM12"] = fet(snap(3.2 * result["XM13"]["W"], 1.0), MIN_LENGTH)
    result["XI4"] = {"WN": snap(output / 2.4, MIN_WIDTH), "WP": 2 * snap(output / 2.4, MIN_WIDTH)}
    result["XI3"] = {"WN": MIN_WIDTH, "WP": MIN_WIDTH}
    result["XI2"] = {"WN": 2 * MIN_WIDTH, "WP": MIN_WIDTH}

    # power-down pulls
    for name in ("XM2", "XM5", "XM11"):
        result[name] = fet(MIN_WIDTH, MIN_LENGTH)

    return result
