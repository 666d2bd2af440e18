# ------------------------------------------------------------------
# time_amp.py   device sizes of the per-edge time amplifier
# ------------------------------------------------------------------
from tdc.sizing import fet, snap

REFERENCE_CURRENT = 10e-6
SOURCE_CURRENT = 80e-6
SOURCE_GM_ID = 8.0
SOURCE_LENGTH = 2.0
# Legs near weak inversion: the low VSG leaves the source 0.49 V of VDS at tt and 0.39 V at ss;
# at gm/ID 5.5 (W=4) the source sat in triode.
LEG_GM_ID = 9.2
LEG_LENGTH = 0.15
SLICE_CURRENT = 40e-6
TRIM_STEP = 0.0095          # of the slice current, per unit of the binary trim
MIN_WIDTH = 0.42
CAPACITANCE = 0.1e-12
# The gain trim search at tt put 2.00 near the middle code with the slice base at 3.664 times
# the reference diode: the hold and mux charge and the comparators take a few percent of the
# plain 2 : 1 ratio.
SLICE_BASE_RATIO = 3.664


def sizes(tables):
    result = {}

    # reference diode, sized so that a minimum trim unit is one step of the slice
    diode = snap(MIN_WIDTH * REFERENCE_CURRENT / (TRIM_STEP * SLICE_CURRENT), 1.0)
    result["XM1"] = fet(diode, 2.0)

    # charge sources X and Y at gm/ID 8, L = 2 for output resistance and match
    source = snap(SOURCE_CURRENT / tables.current_density("pfet_01v8", SOURCE_GM_ID, SOURCE_LENGTH), 10.0)
    for name in ("XMX", "XMY"):
        result[name] = fet(source, SOURCE_LENGTH)
    result["XM4"] = fet(source / 2, SOURCE_LENGTH)
    result["XM3"] = fet(4 * diode, 2.0)

    # switched-cascode legs
    leg = snap(SOURCE_CURRENT / tables.current_density("pfet_01v8", LEG_GM_ID, LEG_LENGTH), 1.0)
    for name in ("XMXA", "XMXB", "XMXD", "XMYA", "XMYB", "XMYD"):
        result[name] = fet(leg, LEG_LENGTH)
    result["XM4L"] = fet(leg / 2, LEG_LENGTH)

    # discharge slices, base and binary trim legs in units of the minimum width
    base = round(SLICE_BASE_RATIO * diode, 1)
    for prefix in ("XMM", "XMR"):
        result[f"{prefix}0"] = fet(base, 2.0)
        for bit in range(4):
            result[f"{prefix}{bit + 1}"] = fet(MIN_WIDTH * 2 ** bit, 2.0)

    # the four capacitors, square MIM
    side = snap((CAPACITANCE / tables.mim_density) ** 0.5, 1.0)
    for name in ("XCXA", "XCYA", "XCXB", "XCYB"):
        result[name] = fet(side, side)
    return result
