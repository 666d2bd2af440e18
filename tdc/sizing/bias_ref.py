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
DIVIDER_CURRENT = 10e-6
RESET_FRACTION = 0.75      # vrst against vdda - vgs
THRESHOLD_FRACTION = 0.667
RESISTOR_WIDTH = 1.0
HEAD_OHM_UM = 345.8        # kit head resistance, one head per resistor
BODY_GAMMA = 0.45          # V^0.5, body effect of the degenerated pair
SURFACE_POTENTIAL = 0.85   # V, twice the Fermi potential
BODY_SHIFT = 0.25          # V, follower threshold rise at a source near 0.8 V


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
    fwidth = snap(tables.width_for("nfet_01v8", DIVIDER_CURRENT, FOLLOWER_GM_ID, FOLLOWER_LENGTH), 0.5)

    # divider: vdda - vgs across the string
    follower_vgs = tables.vgs("nfet_01v8", FOLLOWER_GM_ID, FOLLOWER_LENGTH)
    # followers see the body effect, the replica diode does not
    total = (tables.vdd - follower_vgs) / DIVIDER_CURRENT
    bottom = total * THRESHOLD_FRACTION + BODY_SHIFT / DIVIDER_CURRENT
    middle = total * (RESET_FRACTION - THRESHOLD_FRACTION)
    top = total - bottom - middle
    if top <= 0:
        raise ValueError("divider has no room above the reset tap")

    core = {"W": width, "L": CORE_LENGTH}
    mirror = {"W": pwidth, "L": MIRROR_LENGTH}
    follower = {"W": fwidth, "L": FOLLOWER_LENGTH}
    result = {"XN1": core, "XP1": mirror, "XP2": mirror}
    for index in range(RATIO):
        result[f"XN2{'abcd'[index]}"] = core
    result["XR1"] = {"W": RESISTOR_WIDTH, "L": resistor_length(tables, degeneration)}
    for name in ("XPTA", "XPCM", "XPCR", "XPDL", "XPAR"):
        result[name] = mirror
    for name in ("XNSR1", "XNSR2", "XNSM", "XNSP"):
        result[name] = core
    for name in ("XFR1", "XFR2", "XFM", "XFP", "XND"):
        result[name] = follower
    result["XRT"] = {"W": RESISTOR_WIDTH, "L": resistor_length(tables, top)}
    result["XRM"] = {"W": RESISTOR_WIDTH, "L": resistor_length(tables, middle)}
    result["XRB"] = {"W": RESISTOR_WIDTH, "L": resistor_length(tables, bottom)}
    return result
