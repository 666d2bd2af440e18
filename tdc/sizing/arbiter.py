# ------------------------------------------------------------------
# arbiter.py   sizes of the SR-latch arbiter
# ------------------------------------------------------------------
import math

from tdc.tables import snap

# latch matching
AVT = 5e-3                 # V um, threshold matching of nfet_01v8, taken from the kit's mismatch figures
LATCH_LENGTH = 0.15
OFFSET_SIGMA = 0.5e-12     # s, design target
CONTRIBUTORS = 1.65        # the cross-coupled and PMOS devices add to the input pair, 30 samples at tt gave this ratio
EDGE_WIDTH = 3.0           # um, NMOS of the driving buffer in tref_delay
EDGE_LOAD_FF = 15.0

# strobe delay
STROBE_RC = 85e-12         # s, set on the typical run for a strobe about 430 ps after the later edge
RESISTOR_WIDTH = 0.35
RESISTOR_LENGTH = 4.0
CAPACITOR_WIDTH = 3.0
HEAD_OHM_UM = 345.8
WIDTH_LOSS = 0.024         # um, kit narrowing of a 0.35 um body
CAPACITOR_GROWTH = 0.15    # um, kit growth of each MIM side


def resistor_ohms(tables, width, length):
    effective = width - WIDTH_LOSS
    return tables.res_high_po_sheet * (length + 0.247) / effective + HEAD_OHM_UM / (effective + 0.1558)


def sizes(tables):
    # offset from threshold mismatch over the input slope at mid-swing, both sides counted
    edge = tables.inverter_delay(EDGE_WIDTH, EDGE_LOAD_FF) * 1e-12
    slope = tables.vdd / (2 * edge)
    area = (math.sqrt(2) * AVT * CONTRIBUTORS / (slope * OFFSET_SIGMA)) ** 2
    latch_width = max(1.0, math.ceil(area / LATCH_LENGTH / 0.5) * 0.5)
    latch = {"W": latch_width, "L": LATCH_LENGTH}

    # filter loads each latch node by about a quarter of its own gate
    filter_p = {"W": snap(latch_width / 2, 0.5), "L": 0.15}
    filter_n = {"W": snap(latch_width / 4, 0.5), "L": 0.15}

    resistance = resistor_ohms(tables, RESISTOR_WIDTH, RESISTOR_LENGTH)
    capacitance = STROBE_RC / resistance
    side = capacitance / tables.mim_density / (CAPACITOR_WIDTH + CAPACITOR_GROWTH) - CAPACITOR_GROWTH

    result = {name: latch for name in ("XM1", "XM2", "XM3", "XM4", "XM5", "XM6", "XM7", "XM8")}
    result.update({"XM9": filter_p, "XM11": filter_p, "XM10": filter_n, "XM12": filter_n})
    result["XR1"] = {"W": RESISTOR_WIDTH, "L": RESISTOR_LENGTH}
    result["XC1"] = {"W": CAPACITOR_WIDTH, "L": snap(side, 0.5)}
    return result
