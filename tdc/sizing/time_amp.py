# ------------------------------------------------------------------
# time_amp.py   device sizes of the dual-slope time amplifier
# ------------------------------------------------------------------
import math

from tdc.sizing import fet, snap

REFERENCE_CURRENT = 10e-6
CHARGE_CURRENT = 160e-6
DISCHARGE_CURRENT = 80e-6
# The mirror node under the discharge switch rides on the capacitor, so the
# discharge sees more capacitance than the charge. At the plain 2:1 ratio the
# time_amp runs at tt gave a gain of 1.56; the slices are scaled to put 2.00
# near the middle of the trim.
DISCHARGE_SCALE = 0.78
LEG_GM_ID = 11.0
CASCODE_BIAS_RATIO = 5
TRIM_STEP = 0.0096
TRIM_CODES = 16
CAPACITANCE_FF = 200.0
MIM_DENSITY_FF = 2.0
MIM_EDGE_UM = 0.15
MIN_WIDTH = 0.42


def sizes(tables):
    result = {}

    # reference diode, long for matching against the discharge mirror
    diode_length = 2.0
    diode = snap(REFERENCE_CURRENT / tables.current_density("nfet_01v8", gm_id=13.5, length=diode_length), 1.0)
    for name in ("XM1", "XM3"):
        result[name] = fet(diode, diode_length)

    # charge source, 16 units of the PMOS diode, gm/ID 10.5 leaves 0.3 V of Vds at tt
    source_length = 0.5
    unit = snap(REFERENCE_CURRENT / tables.current_density("pfet_01v8", gm_id=10.5, length=source_length), 1.0)
    ratio = CHARGE_CURRENT / REFERENCE_CURRENT
    result["XM4"] = fet(unit, source_length)
    result["XM9"] = fet(unit * ratio, source_length)

    # switched cascode legs, one per capacitor and one to the dump
    leg = snap(CHARGE_CURRENT / tables.current_density("pfet_01v8", gm_id=LEG_GM_ID, length=0.15), 5.0)
    for name in ("XM10", "XM11", "XM12", "XM13", "XM14"):
        result[name] = fet(leg, 0.15)
    result["XM4C"] = fet(leg / ratio, 0.15)

    # cascode bias, a narrow diode far into strong inversion, at five times the
    # reference so that the 1 pF on the bias settles within the wake count
    result["XM5"] = fet(round(MIN_WIDTH * CASCODE_BIAS_RATIO, 2), source_length)
    result["XM6"] = fet(diode * CASCODE_BIAS_RATIO, diode_length)

    # dump diode sits near the reset level at the full charge current
    result["XM18"] = fet(snap(CHARGE_CURRENT / tables.current_density("nfet_01v8", gm_id=4.5, length=0.5), 1.0), 0.5)

    # power-down pulls and clamps
    for name in ("XM2", "XM7", "XM8"):
        result[name] = fet(MIN_WIDTH, 0.15)
    for name in ("XM19", "XM20", "XM21", "XM22"):
        result[name] = fet(MIN_WIDTH, 0.5)

    # capacitors, area plus the kit's edge growth
    side = round(math.sqrt(CAPACITANCE_FF / MIM_DENSITY_FF) - MIM_EDGE_UM, 2)
    for name in ("XC1", "XC2", "XC3", "XC4"):
        result[name] = {"W": side, "L": side}

    # discharge slices, base plus binary legs centred on the nominal ratio
    density = REFERENCE_CURRENT / diode
    discharge = DISCHARGE_CURRENT * DISCHARGE_SCALE
    base = discharge * (1 - TRIM_STEP * (TRIM_CODES - 1) / 2)
    legs = [discharge * TRIM_STEP * 2 ** k for k in range(4)]
    for first in (30, 50):
        result[f"XM{first}"] = fet(snap(base / density, 0.1), diode_length)
        for k, current in enumerate(legs):
            result[f"XM{first + 1 + k}"] = fet(round(current / density, 2), diode_length)
            result[f"XM{first + 5 + k}"] = fet(MIN_WIDTH, 0.15)
            result[f"XM{first + 12 + k}"] = fet(MIN_WIDTH, 0.15)
        for k in range(3):
            result[f"XM{first + 9 + k}"] = fet(2.0, 0.15)

    # decoupling of the cascode bias
    result["XC5"] = {"W": 22, "L": 22}

    return result
