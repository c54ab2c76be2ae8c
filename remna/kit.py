"""Process kit data for sky130A thick-oxide devices."""

import os
from pathlib import Path

KIT = "sky130A"

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "li1_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "boundary": (235, 4),
}

DEVICES = {
    "n": "sky130_fd_pr__nfet_g5v0d10v5",
    "p": "sky130_fd_pr__pfet_g5v0d10v5",
}
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Side of one MIM unit in um, the range of the kit's own device (Magic's wmin, lmin, wmax, lmax)
CAP_MIN = 2.0
CAP_MAX = 30.0

# Greatest units per group of a capacitor array, the largest in the size grid
CAP_UNITS_MAX = 32

# Model bins of both thick-oxide devices, in um (W is per finger)
L_MIN = 0.5
L_MAX = 20.0
W_MIN = 0.42

# Widest finger that a row inside its ring draws clean, far below the bins' 1000 um.
# Magic's latch-up rules (LU.2, LU.3) need every diffusion within 15 um of a tap
# contact, and the ring's contacts lie 1.56 um below the row and 2.76 um above it,
# so a 26 um finger fails.
W_DRAWN = 25.0

# Greatest counts, each the largest in the size grid of signoff/primitives.toml
FINGERS_MAX = 64
SERIES_MAX = 4
ROW_LEGS_MAX = 128

# Leg row wiring: a row of gate contacts 0.36 um above the diffusion, clear of the columns'
# li1 (li.3), and met2 tracks as wide as a via1 and its m2.4 enclosure
LEG_ROW_CONTACT = 0.36
LEG_ROW_TRACK = 0.26

# Greatest distance from a diffusion to a tap contact in um (LU.2, LU.3)
LATCH_UP_REACH = 15.0

# Widest finger of a differential pair in one row and in a two-row quad, set like W_DRAWN.
# The buses keep the ring 2.8 um below a row and 3.66 um above it, and a quad has no
# ring between its rows, so 24 um and 12.5 um fail LU.3.
PAIR_W_MAX = {1: 23.0, 2: 12.0}

# Layout rules in um, from the kit's Magic and KLayout decks (names in parentheses)
RULES = {
    "grid": 0.005,
    "licon": 0.17,              # licon.1
    "licon_space": 0.17,        # licon.2
    "licon_gate": 0.06,         # licon.11 is 0.055, kept on grid pairs
    "licon_diff_end": 0.06,     # licon.5 directional enclosure
    "licon_tap": 0.12,          # licon.7 directional enclosure in tap
    "pc_diff": 0.19,            # licon.14
    "pc_pdiff": 0.235,          # licon.9 + psdm.5a
    "poly_licon": 0.08,         # licon.8a
    "npc_licon": 0.1,           # npc.5
    "li_licon": 0.08,           # li.5
    "mcon": 0.17,               # ct.1
    "mcon_space": 0.19,         # ct.2
    "met1_mcon": 0.03,          # ct.4 and m1.4
    "met1_mcon_end": 0.06,      # m1.5
    "via": 0.15,                # via.1a
    "via_space": 0.17,          # via.2
    "met_via": 0.085,           # via.5a and m2.5
    "met_via_side": 0.055,      # via.4a and m2.4
    "met1_space": 0.14,         # m1.2
    "met2_space": 0.14,         # m2.2
    "li_space": 0.17,           # li.3
    "via2": 0.2,                # via2.1a
    "met2_via2": 0.04,          # via2.4
    "met2_via2_end": 0.085,     # via2.4a
    "met3_via2": 0.065,         # m3.4
    "met3_space": 0.3,          # m3.2
    "poly_space": 0.21,         # poly.2
    "poly_endcap": 0.13,        # poly.8
    "poly_diff": 0.075,         # poly.4
    "series_gap": 0.29,         # diff/tap.14 width of the diffusion between series gates
    "diff_tap": 0.6,            # diff/tap.15b is 0.37, kept wider for the implants
    "implant": 0.125,           # nsdm/psdm enclosure of diff and tap
    "hvntm": 0.185,             # hvntm.3 enclosure of n diffusion
    "hvi": 0.185,               # hvi.4 enclosure of diff and tap
    "nwell_diff": 0.33,         # diff/tap.17 and .19
    "nwell_ptap": 0.5,          # diff/tap.20 keeps n tap and p tap 0.76 apart
    "ring_tap": 0.41,
    "ring_metal": 0.41,
    "met_space": 0.3,
    "via3": 0.2,                # via3.1
    "via3_space": 0.2,          # via3.2
    "met3_via3_two": 0.09,      # via3.5, on two adjacent sides
    "met4_via3": 0.065,         # m4.3
    "capm_via3": 0.14,          # capm.4 and capm.5
    "capm_space": 1.2,          # capm.2a is 0.84, kept at capm.2b's 1.2
    "met4_space": 0.3,          # m4.2
}


# LEF use of the supply nets, on every cell and on a well that sits on one; every other net is a signal
SUPPLY_USE = {"VDD": "power", "VSS": "ground"}

# What a router keeps from a pin in the kit's technology LEF (sky130_fd_sc_hd__nom.tlef): the spacing to
# metal, and to metal over 3 um wide, and the reach of the default via's pad on the pin's layer past the
# via's centre, which can stand on the pin's edge. A LEF keeps no obstruction within the first sum of a pin,
# and only a narrow band within the second.
ROUTER_SPACE = {"met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}
ROUTER_WIDE_SPACE = {"met1": 0.28, "met2": 0.28, "met3": 0.4, "met4": 0.4}
ROUTER_PAD_REACH = {"met1": 0.16, "met2": 0.185, "met3": 0.19, "met4": 0.59}
PIN_CLEARANCE = {layer: round(space + ROUTER_PAD_REACH[layer], 3) for layer, space in ROUTER_WIDE_SPACE.items()}
PIN_NEAR_CLEARANCE = {layer: round(space + ROUTER_PAD_REACH[layer], 3) for layer, space in ROUTER_SPACE.items()}


def snap(value, grid=RULES["grid"]):
    """Round a length in um onto the manufacturing grid."""
    return round(round(value / grid) * grid, 6)


def pdk_root():
    """Return the kit folder, refusing a kit that is not sky130A."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    name = os.environ.get("PDK", KIT)
    check_kit(name)
    return root / name


def check_kit(name):
    if name != KIT:
        raise ValueError(f"kit {name!r} is not supported, only {KIT}")
    return name
