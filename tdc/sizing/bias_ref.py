# ------------------------------------------------------------------
# bias_ref.py   sizes of the beta-multiplier reference
# ------------------------------------------------------------------
from tdc.tables import snap

CURRENT = 10e-6            # core branch and every output
RATIO = 4                  # beta-multiplier width ratio
CORE_LENGTH = 1.0
CORE_GM_ID = 12.0
MIRROR_LENGTH = 1.0
MIRROR_GM_ID = 10.0
FOLLOWER_LENGTH = 0.5
FOLLOWER_GM_ID = 15.0
# Level string from the supply to a two-diode stack. The supply's share and the stack's width
# were set with transient runs of the reference alone at the three corners (outside CI), which
# put vrst at 0.603 to 0.613 V.
STRING_TOP_OHM = 72.53e3
STRING_BOTTOM_OHM = 19.55e3     # about a fifth of the string
STACK_WIDTH = 30.0              # near weak inversion at 10 uA, L=0.5
STACK_LENGTH = 0.5
THRESHOLD_WIDTH_SHARE = 0.94    # threshold followers a little denser, about 5 mV below vrst
RESISTOR_WIDTH = 1.0
HEAD_OHM_UM = 345.8        # kit head resistance, one head per resistor
BODY_GAMMA = 0.45          # V^0.5, body effect of the degenerated pair
SURFACE_POTENTIAL = 0.85   # V, twice the Fermi potential


def resistor_length(tables, ohms, width=RESISTOR_WIDTH):
    head = HEAD_OHM_UM / (width + 0.1558)
    return snap((ohms - head) * width / tables.res_high_po_sheet - 0.247, 0.1)


def sizes(tables):
    width = snap(tables.width_for("nfet_01v8", CURRENT, CORE_GM_ID, CORE_LENGTH), 0.5)

    # degeneration from the VGS difference at densities J and J/RATIO
    density = CURRENT / width
    delta = tables.vgs_at_density("nfet_01v8", density, CORE_LENGTH) - \
        tables.vgs_at_density("nfet_01v8", density / RATIO, CORE_LENGTH)
    # the degenerated pair sits VR above its body, which raises its threshold
    drop = delta
    for _ in range(20):
        drop = delta - BODY_GAMMA * ((SURFACE_POTENTIAL + drop) ** 0.5 - SURFACE_POTENTIAL ** 0.5)
    degeneration = drop / CURRENT

    pwidth = snap(tables.width_for("pfet_01v8", CURRENT, MIRROR_GM_ID, MIRROR_LENGTH), 0.5)
    fwidth = snap(tables.width_for("nfet_01v8", CURRENT, FOLLOWER_GM_ID, FOLLOWER_LENGTH), 0.5)

    core = {"W": width, "L": CORE_LENGTH}
    mirror = {"W": pwidth, "L": MIRROR_LENGTH}
    follower = {"W": fwidth, "L": FOLLOWER_LENGTH}
    result = {"XN1": core, "XP1": mirror, "XP2": mirror}
    for index in range(RATIO):
        result[f"XN2{'abcd'[index]}"] = core
    result["XR1"] = {"W": RESISTOR_WIDTH, "L": resistor_length(tables, degeneration)}
    for name in ("XPTA", "XPCM", "XPCR", "XPDL", "XPAR", "XPND"):
        result[name] = mirror
    for name in ("XNSR1", "XNSR2", "XNSR3", "XNSR4", "XNSM", "XNSP"):
        result[name] = core
    for name in ("XFR1", "XFR2", "XFR3", "XFR4"):
        result[name] = follower
    for name in ("XFM", "XFP"):
        result[name] = {"W": snap(fwidth * THRESHOLD_WIDTH_SHARE, 0.1), "L": FOLLOWER_LENGTH}
    for name in ("XND", "XND2"):
        result[name] = {"W": STACK_WIDTH, "L": STACK_LENGTH}
    result["XRT"] = {"W": RESISTOR_WIDTH, "L": resistor_length(tables, STRING_TOP_OHM)}
    result["XRB"] = {"W": RESISTOR_WIDTH, "L": resistor_length(tables, STRING_BOTTOM_OHM)}
    return result
