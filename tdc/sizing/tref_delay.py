# ------------------------------------------------------------------
# tref_delay.py   sizes of the reference delay cell
# ------------------------------------------------------------------
from tdc.tables import snap

# bias
BIAS_CURRENT = 10e-6       # ib_dly
DIODE_GM_ID = 12.0
DIODE_LENGTH = 1.0
STACK_GM_ID = 20.0         # near weak inversion, so the reference voltage follows the threshold
STACK_LENGTH = 1.0
RAMP_REFERENCE = 40e-6     # current through the poly resistor, two source units of 20 uA
MIRROR_LENGTH = 1.0
MIRROR_WIDTH = 4.0         # pfet_01v8_lvt, keeps 0.3 V of headroom at ss_1v62_m40
SOURCE_LENGTH = 0.5
SOURCE_WIDTH = 4.0
SOURCE_COPIES = 24         # ramp current 24 units against the reference's 2, about 4.5 ps per trim unit at tt
SWITCH_WIDTH = 1.0         # power-down pull-ups and pull-downs

# ramp
RAMP_SWITCH_WIDTH = 20.0   # pfet_01v8_lvt, low VGS keeps the source saturated at ss_1v62_m40
RAMP_SWITCH_LENGTH = 0.35  # shortest pfet_01v8_lvt
RESET_WIDTH = 1.0
SINK_WIDTH = 4.0           # 0.1 V at the full ramp current
FIXED_WIDTH = 2.0          # MIM, with the switch parasitics places 160 ps near the middle code at tt
FIXED_LENGTH = 2.0
UNIT_SIDE = 1.0            # smallest MIM, one trim step
TRIM_SWITCH_WIDTHS = (0.5, 1.0, 2.0, 4.0)

RESISTOR_WIDTH = 0.35
HEAD_OHM_UM = 345.8
WIDTH_LOSS = 0.024         # um, kit narrowing of a 0.35 um body


def resistor_length(tables, ohms, width=RESISTOR_WIDTH):
    effective = width - WIDTH_LOSS
    head = HEAD_OHM_UM / (effective + 0.1558)
    return snap((ohms - head) * effective / tables.res_high_po_sheet - 0.247, 1.0)


def device(width, length):
    return {"W": width, "L": length}


def sizes(tables):
    diode = device(snap(tables.width_for("nfet_01v8", BIAS_CURRENT, DIODE_GM_ID, DIODE_LENGTH), 0.5), DIODE_LENGTH)
    stack_width = snap(tables.width_for("nfet_01v8", BIAS_CURRENT, STACK_GM_ID, STACK_LENGTH), 5.0)
    stack = device(stack_width, STACK_LENGTH)

    # follower at the stack's density, so its source copies the lower diode's VGS onto XR1
    follower = device(stack_width * RAMP_REFERENCE / BIAS_CURRENT, STACK_LENGTH)
    reference = tables.vgs("nfet_01v8", STACK_GM_ID, STACK_LENGTH)
    resistor = device(RESISTOR_WIDTH, resistor_length(tables, reference / RAMP_REFERENCE))

    switch = device(SWITCH_WIDTH, 0.15)
    mirror = device(MIRROR_WIDTH, MIRROR_LENGTH)
    source = device(SOURCE_WIDTH, SOURCE_LENGTH)
    result = {
        "XMB0": switch, "XMB9": switch, "XMB10": switch, "XMB11": switch,
        "XMB1": diode, "XMB2": diode,
        "XMB3": mirror, "XMB4": mirror,
        "XMB5": stack, "XMB6": stack, "XMB7": follower,
        "XR1": resistor,
        "XMB8a": source, "XMB8b": source, "XMD1": dict(source, M=SOURCE_COPIES),
        "XMD2": device(RAMP_SWITCH_WIDTH, RAMP_SWITCH_LENGTH), "XMD4": device(RAMP_SWITCH_WIDTH, RAMP_SWITCH_LENGTH),
        "XMD5": device(SINK_WIDTH, 0.15),
        "XMS1": device(RAMP_SWITCH_WIDTH, RAMP_SWITCH_LENGTH),
        "XMD3": device(RESET_WIDTH, 0.15), "XMS2": device(RESET_WIDTH, 0.15),
        "XC0": device(FIXED_WIDTH, FIXED_LENGTH),
    }

    # binary trim, bit k switches 2^k unit capacitors
    for bit, width in enumerate(TRIM_SWITCH_WIDTHS):
        result[f"XMT{bit}"] = device(width, 0.15)
        units = ["XCT0"] if bit == 0 else [f"XCT{bit}{'abcdefgh'[index]}" for index in range(2 ** bit)]
        for name in units:
            result[name] = device(UNIT_SIDE, UNIT_SIDE)
    return result
