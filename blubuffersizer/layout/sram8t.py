import math

import gdstk

from .draw import cut_positions, pin, rect, snap
from .mos import LICON, LICON_SPACE, MCON, VIA, VIA_SPACE, LayoutError

CELL = "sram8t_cell"

# Columns, left to right: p-tap, A (rd, ra), B (pdl, pgl), C (pul), D (pur),
# E (pgr, pdr), crossed by horizontal gates at two levels. The array mirrors
# the cell about its right and its top edge: cells of a column share the
# diffusion of bl, rbl, blb and the rails at their common edge, cells of a row
# share the word line contacts, and four cells share the p-tap at a corner.
# Cuts stay inside the cell. Where diffusion, tap or a poly cut lies on or near
# an edge, its implant or npc hangs over that edge by its enclosure; the mirror
# image beside it has the same layer there, so a cell alone is complete and an
# array is the same as without the overhang. The boundary (prBoundary) is the
# pitch.

ROLES = ("pull_up", "pull_down", "pass_gate", "read_driver", "read_access")
LENGTH = 0.15
LEAST_WIDTH = 0.42

# sky130 logic rules, um
DIFF_SPACE = 0.27
CUT_IN_DIFF = 0.06
CUT_IN_DIFF_END = 0.04
CUT_TO_GATE = 0.055
OVERHANG = 0.25
ENDCAP = 0.13
POLY_SPACE = 0.21
POLY_TO_DIFF = 0.075
POLY_OVER_CUT = 0.05
POLY_OVER_CUT_END = 0.08
PAD_TO_NDIFF = 0.19
PAD_TO_PDIFF = 0.235
NPC_OVER_CUT = 0.1
TAP_OVER_CUT = 0.12
NWELL_TO_NDIFF = 0.34
NWELL_OVER = 0.18
IMPLANT_OVER = 0.125
IMPLANT_TO_PAD = 0.11
LI_OVER_CUT = 0.08
LI_EDGE = 0.085
LI_SPACE = 0.17
METAL_OVER_MCON = 0.03
METAL_OVER_MCON_END = 0.06
METAL_OVER_VIA = 0.055
METAL_OVER_VIA_END = 0.085
METAL_SPACE = 0.14

# a cut this far from a shared edge clears its mirror image
EDGE_CUT = 0.095
LINE = 2 * METAL_OVER_VIA + VIA
VIA_PAD = 2 * METAL_OVER_VIA_END + VIA


def check(sizing):
    parts = sizing["bitcell"]
    for role in ROLES:
        part = parts[role]
        if abs(part.l - LENGTH) > 1e-9:
            raise LayoutError(f"bitcell {role}: l = {part.l} um; the cell is drawn for l = {LENGTH} um")
        if part.w < LEAST_WIDTH - 1e-9:
            raise LayoutError(f"bitcell {role}: w = {part.w} um is under {LEAST_WIDTH} um")
        if abs(snap(part.w) - part.w) > 1e-9:
            raise LayoutError(f"bitcell {role}: w = {part.w} um is off the 5 nm grid")
    return {role: snap(parts[role].w) for role in ROLES}


def cuts(x0, x1):
    return cut_positions(x0, x1, LICON, LICON_SPACE, CUT_IN_DIFF)


class Plan:
    """Coordinates of the cell from its lower left corner, in um."""

    def __init__(self, sizing):
        w = self.widths = check(sizing)
        up, down, gate = w["pull_up"], w["pull_down"], w["pass_gate"]
        driver, access = w["read_driver"], w["read_access"]
        notched = driver != access or down != gate

        # columns
        self.tap = (0.0, EDGE_CUT + LICON)
        self.a1 = snap(self.tap[1] + DIFF_SPACE + max(driver, access))
        self.b0 = snap(self.a1 + 2 * ENDCAP + POLY_SPACE)
        self.b1 = snap(self.b0 + max(down, gate))
        self.c0 = snap(self.b1 + PAD_TO_NDIFF + LICON + PAD_TO_PDIFF)
        self.c1 = snap(self.c0 + up)
        self.d0 = snap(self.c1 + 2 * PAD_TO_PDIFF + LICON)
        self.d1 = snap(self.d0 + up)
        self.e0 = snap(self.d1 + NWELL_TO_NDIFF + NWELL_OVER)
        self.e1 = snap(self.e0 + max(down, gate))
        self.width = snap(self.e1 + PAD_TO_NDIFF + LICON + EDGE_CUT)

        # levels
        self.low_cut = (EDGE_CUT, EDGE_CUT + LICON)
        self.gate1 = (snap(self.low_cut[1] + CUT_TO_GATE), snap(self.low_cut[1] + CUT_TO_GATE + LENGTH))
        # C stands clear of the bottom edge inside its well, so pul has a gate level of its own
        self.c_bottom = NWELL_OVER
        self.c_low_cut = (snap(self.c_bottom + CUT_IN_DIFF_END), snap(self.c_bottom + CUT_IN_DIFF_END + LICON))
        self.gate1_pul = (snap(self.c_low_cut[1] + CUT_TO_GATE), snap(self.c_low_cut[1] + CUT_TO_GATE + LENGTH))
        self.c_mid_cut = (snap(self.gate1_pul[1] + CUT_TO_GATE), snap(self.gate1_pul[1] + CUT_TO_GATE + LICON))

        # a wider device must overhang its gate in full, clear of the narrower one's end cap
        middle = 2 * CUT_TO_GATE + LICON
        if notched:
            middle = max(middle, OVERHANG + POLY_TO_DIFF)
        # and the q gate keeps its poly space over the gate of pul
        middle = max(middle, self.gate1_pul[1] + POLY_SPACE - self.gate1[1])
        middle = math.ceil(round(middle / 0.01, 6)) * 0.01
        self.mid_cut = (snap(self.gate1[1] + (middle - LICON) / 2), snap(self.gate1[1] + (middle + LICON) / 2))
        self.gate2 = (snap(self.gate1[1] + middle), snap(self.gate1[1] + middle + LENGTH))
        self.high_cut = (snap(self.gate2[1] + CUT_TO_GATE), snap(self.gate2[1] + CUT_TO_GATE + LICON))
        self.d_bottom = snap(min(self.mid_cut[0] - CUT_IN_DIFF_END, self.gate2[0] - OVERHANG))
        self.d_top = snap(self.high_cut[1] + CUT_IN_DIFF_END)
        self.lower_top = snap(self.gate1[1] + OVERHANG)
        self.upper_bottom = snap(self.gate2[0] - OVERHANG)

        self.c_top = snap(max(self.c_mid_cut[1] + CUT_IN_DIFF_END, self.gate1_pul[1] + OVERHANG))

        # n-tap over the end of C, whole inside the cell and its well
        self.ntap_cut = (snap(self.c_top + DIFF_SPACE), snap(self.c_top + DIFF_SPACE + LICON))
        self.height = snap(max(self.ntap_cut[1], self.d_top) + NWELL_OVER)
        self.edge_cut = (snap(self.height - EDGE_CUT - LICON), snap(self.height - EDGE_CUT))

        # gate contacts: qb below the q li, q above the qb poly
        self.qb_cut = (snap(self.c_mid_cut[0] - LI_SPACE - LICON), snap(self.c_mid_cut[0] - LI_SPACE))
        q_low = max(self.gate1_pul[1], self.qb_cut[1] + POLY_OVER_CUT) + POLY_SPACE + POLY_OVER_CUT
        self.q_cut = (snap(q_low), snap(q_low + LICON))
        gate2_middle = (self.gate2[0] + self.gate2[1]) / 2
        self.rwl_cut = (snap(gate2_middle - LICON / 2), snap(gate2_middle + LICON / 2))
        self.wwl_left_cut = (snap(self.c_mid_cut[1] + LI_SPACE), snap(self.c_mid_cut[1] + LI_SPACE + LICON))
        self.wwl_right_cut = (snap(self.mid_cut[0] - LI_SPACE - LICON), snap(self.mid_cut[0] - LI_SPACE))
        self.pair_x = (snap(self.c1 + PAD_TO_PDIFF), snap(self.c1 + PAD_TO_PDIFF + LICON))
        self.wwl_left_x = (snap(self.b1 + PAD_TO_NDIFF), snap(self.b1 + PAD_TO_NDIFF + LICON))
        self.right_x = (snap(self.width - EDGE_CUT - LICON), snap(self.width - EDGE_CUT))
        self.left_x = (EDGE_CUT, EDGE_CUT + LICON)

        # n-tap cut clears the li of the wwl contact on its left
        low = self.wwl_left_x[1] + LI_OVER_CUT + LI_SPACE + LI_OVER_CUT
        self.ntap_x = (snap(low), snap(low + LICON))
        if self.ntap_x[1] + LI_OVER_CUT + LI_SPACE > self.pair_x[0] + 1e-9:
            raise LayoutError("pull-up too narrow for the n-tap")

        # metal 2 tracks, from the top
        # the rail's vias clear those of the mirrored row above
        self.vss_via = (snap(self.height - VIA_SPACE / 2 - VIA), snap(self.height - VIA_SPACE / 2))
        self.vss_rail = (snap(self.vss_via[0] - METAL_OVER_VIA), self.height)
        pad_low = self.edge_cut[0] - METAL_OVER_MCON
        via_top = pad_low - METAL_SPACE - METAL_OVER_VIA
        self.wwl_via = (snap(via_top - VIA), snap(via_top))
        self.wwl_track = (snap(self.wwl_via[0] - METAL_OVER_VIA), snap(self.wwl_via[1] + METAL_OVER_VIA))
        self.rwl_track = (snap(self.wwl_track[0] - METAL_SPACE - LINE), snap(self.wwl_track[0] - METAL_SPACE))
        self.rwl_via = (snap(self.rwl_track[0] + METAL_OVER_VIA), snap(self.rwl_track[1] - METAL_OVER_VIA))

    # x ranges of the devices
    def part(self, role):
        w = self.widths
        return {
            "read_driver": (snap(self.a1 - w["read_driver"]), self.a1),
            "read_access": (snap(self.a1 - w["read_access"]), self.a1),
            "pull_down_left": (snap(self.b1 - w["pull_down"]), self.b1),
            "pass_gate_left": (snap(self.b1 - w["pass_gate"]), self.b1),
            "pull_up_left": (self.c0, self.c1),
            "pull_up_right": (self.d0, self.d1),
            "pass_gate_right": (self.e0, snap(self.e0 + w["pass_gate"])),
            "pull_down_right": (self.e0, snap(self.e0 + w["pull_down"])),
        }[role]


def box(cell, name, xs, ys):
    return rect(cell, name, xs[0], ys[0], xs[1], ys[1])


def middle(span):
    return (span[0] + span[1]) / 2


def around(centre, half):
    return (snap(centre - half), snap(centre + half))


def contacts(cell, xs, ys):
    """Diffusion cuts across xs at the height ys; returns the x span they cover."""
    positions = cuts(*xs)
    if not positions:
        raise LayoutError(f"no contact fits across {xs}")
    for x in positions:
        rect(cell, "licon1", x, ys[0], x + LICON, ys[1])
    return (positions[0], snap(positions[-1] + LICON))


def gate_pad(cell, xs, ys, li_along_x=True, inside=(-math.inf, math.inf)):
    """Poly contact with its poly, npc and li around the cut (xs, ys); poly and li are clipped to the x range inside."""

    def grown(margin):
        return (max(inside[0], xs[0] - margin), min(inside[1], xs[1] + margin))

    box(cell, "licon1", xs, ys)
    box(cell, "poly", grown(POLY_OVER_CUT_END), (ys[0] - POLY_OVER_CUT, ys[1] + POLY_OVER_CUT))
    # npc keeps its enclosure of the cut across the edge
    box(cell, "npc", (xs[0] - NPC_OVER_CUT, xs[1] + NPC_OVER_CUT), (ys[0] - NPC_OVER_CUT, ys[1] + NPC_OVER_CUT))
    if li_along_x:
        box(cell, "li1", grown(LI_OVER_CUT), ys)
    else:
        box(cell, "li1", xs, (ys[0] - LI_OVER_CUT, ys[1] + LI_OVER_CUT))


def mcon(cell, xs, ys):
    box(cell, "mcon", xs, ys)


def via(cell, xs, ys):
    box(cell, "via", xs, ys)


def draw_cell(sizing):
    plan = Plan(sizing)
    cell = gdstk.Cell(CELL)
    width, height = plan.width, plan.height
    part = plan.part
    low, mid, high, edge = plan.low_cut, plan.mid_cut, plan.high_cut, plan.edge_cut

    # diffusion
    lower = (0.0, plan.lower_top)
    upper = (plan.upper_bottom, height)
    for role, ys in (
        ("read_driver", lower),
        ("read_access", upper),
        ("pull_down_left", lower),
        ("pass_gate_left", upper),
        ("pass_gate_right", lower),
        ("pull_down_right", upper),
    ):
        box(cell, "diff", part(role), ys)
    box(cell, "diff", part("pull_up_left"), (plan.c_bottom, plan.c_top))
    box(cell, "diff", part("pull_up_right"), (plan.d_bottom, plan.d_top))

    # taps
    tap_top = snap(plan.rwl_cut[0] - IMPLANT_TO_PAD - IMPLANT_OVER)
    ptap_cut = (snap(TAP_OVER_CUT), snap(TAP_OVER_CUT + LICON))
    box(cell, "tap", plan.tap, (0.0, tap_top))
    box(cell, "licon1", plan.left_x, ptap_cut)
    ntap_x = (snap(plan.ntap_x[0] - IMPLANT_OVER), snap(plan.ntap_x[1] + IMPLANT_OVER))
    box(cell, "tap", ntap_x, plan.ntap_cut)
    box(cell, "licon1", plan.ntap_x, plan.ntap_cut)

    # well and implants
    box(cell, "nwell", (plan.b1 + NWELL_TO_NDIFF, plan.d1 + NWELL_OVER), (0.0, height))
    read_left = min(part("read_driver")[0], part("read_access")[0])
    n_left = snap(read_left - IMPLANT_OVER - 0.01)
    c_split = snap(plan.c_top + IMPLANT_OVER + 0.01)
    de_split = snap(plan.d1 + (plan.e0 - plan.d1) / 2)
    # the implants of the p-tap and of the n-diffusion that meets the bottom and
    # top edges hang over those edges, the p-tap's over the left one too
    box(cell, "psdm", (-IMPLANT_OVER, n_left), (-IMPLANT_OVER, tap_top + IMPLANT_OVER))
    box(cell, "nsdm", (n_left, plan.c0 - IMPLANT_OVER), (-IMPLANT_OVER, height + IMPLANT_OVER))
    box(cell, "psdm", (plan.c0 - IMPLANT_OVER, plan.c1 + IMPLANT_OVER), (0.0, c_split))
    box(cell, "nsdm", (ntap_x[0] - IMPLANT_OVER, ntap_x[1] + IMPLANT_OVER), (c_split, height))
    box(cell, "psdm", (plan.d0 - IMPLANT_OVER, de_split), (plan.d_bottom - IMPLANT_OVER, height))
    box(cell, "nsdm", (de_split, width), (-IMPLANT_OVER, height + IMPLANT_OVER))

    # poly: qb across rd and pdl, up a step beside the well, across pul to its pad
    driver_left = min(part("read_driver")[0], part("pull_down_left")[0])
    step = (snap(plan.b1 + ENDCAP), snap(plan.b1 + ENDCAP + LENGTH))
    box(cell, "poly", (driver_left - ENDCAP, step[1]), plan.gate1)
    box(cell, "poly", step, (plan.gate1[0], plan.gate1_pul[1]))
    pad_x = (snap(plan.pair_x[0] - POLY_OVER_CUT_END), snap(plan.pair_x[1] + POLY_OVER_CUT_END))
    box(cell, "poly", (step[0], pad_x[1]), plan.gate1_pul)
    gate_pad(cell, plan.pair_x, plan.qb_cut)
    box(cell, "poly", pad_x, (plan.qb_cut[0], plan.gate1_pul[1]))
    # q on gate level 2 from its pad across pur and pdr
    box(cell, "poly", (plan.pair_x[0] - POLY_OVER_CUT_END, part("pull_down_right")[1] + ENDCAP), plan.gate2)
    gate_pad(cell, plan.pair_x, plan.q_cut, li_along_x=False)
    box(cell, "npc", (plan.pair_x[0] - NPC_OVER_CUT, plan.pair_x[1] + NPC_OVER_CUT), (plan.qb_cut[0] - NPC_OVER_CUT, plan.q_cut[1] + NPC_OVER_CUT))
    # rwl from the left edge across ra
    box(cell, "poly", (0.0, plan.a1 + ENDCAP), plan.gate2)
    gate_pad(cell, plan.left_x, plan.rwl_cut, inside=(0.0, width))
    box(cell, "poly", (0.0, plan.left_x[0]), (plan.rwl_cut[0] - POLY_OVER_CUT, plan.rwl_cut[1] + POLY_OVER_CUT))
    box(cell, "li1", (0.0, plan.left_x[0]), plan.rwl_cut)
    # wwl across pgl to its pad beside the n-well
    box(cell, "poly", (part("pass_gate_left")[0] - ENDCAP, plan.wwl_left_x[1] + POLY_OVER_CUT_END), plan.gate2)
    gate_pad(cell, plan.wwl_left_x, plan.wwl_left_cut)
    # wwl across pgr to the right edge
    box(cell, "poly", (part("pass_gate_right")[0] - ENDCAP, width), plan.gate1)
    gate_pad(cell, plan.right_x, plan.wwl_right_cut, inside=(0.0, width))
    # npc runs into that of the mirrored row below
    box(cell, "npc", (plan.right_x[0] - NPC_OVER_CUT, plan.right_x[1] + NPC_OVER_CUT), (0.0, plan.wwl_right_cut[1] + NPC_OVER_CUT))
    box(cell, "poly", (plan.right_x[0] - POLY_OVER_CUT_END, width), (plan.wwl_right_cut[0] - POLY_OVER_CUT, plan.gate1[1]))
    box(cell, "li1", (plan.right_x[1], width), plan.wwl_right_cut)

    # diffusion contacts
    edge_low = (0.0, snap(low[1] + LI_EDGE))
    edge_high = (snap(high[0] - LI_EDGE), height)
    rd = contacts(cell, part("read_driver"), low)
    ra = contacts(cell, part("read_access"), high)
    pdl = contacts(cell, part("pull_down_left"), low)
    inner_left = (max(part("pull_down_left")[0], part("pass_gate_left")[0]), plan.b1)
    q_pdl = contacts(cell, inner_left, mid)
    pgl = contacts(cell, part("pass_gate_left"), high)
    # the cuts of pul keep their li clear of the qb pad
    pul = contacts(cell, (plan.c0, snap(plan.pair_x[0] - 2 * LI_OVER_CUT - LI_SPACE + CUT_IN_DIFF)), plan.c_low_cut)
    q_pul = contacts(cell, part("pull_up_left"), plan.c_mid_cut)
    qb_pur = contacts(cell, part("pull_up_right"), mid)
    pur = contacts(cell, part("pull_up_right"), high)
    pgr = contacts(cell, part("pass_gate_right"), low)
    inner_right = (plan.e0, min(part("pass_gate_right")[1], part("pull_down_right")[1]))
    qb_pdr = contacts(cell, inner_right, mid)
    pdr = contacts(cell, part("pull_down_right"), edge)

    # li: vss along the bottom from the p-tap over rd and pdl
    box(cell, "li1", (0.0, pdl[1]), edge_low)
    # rbl, bl and the vdda of pur on top
    box(cell, "li1", ra, edge_high)
    box(cell, "li1", pgl, edge_high)
    box(cell, "li1", pur, edge_high)
    # vdda of pul at the bottom, wide enough for the rail's contact
    vdda_x = around(middle(plan.ntap_x), LICON / 2)
    box(cell, "li1", (min(pul[0], vdda_x[0]) - LI_OVER_CUT, max(pul[1], vdda_x[1]) + LI_OVER_CUT), plan.c_low_cut)
    box(cell, "li1", (plan.ntap_x[0] - LI_OVER_CUT, plan.ntap_x[1] + LI_OVER_CUT), plan.ntap_cut)
    # blb at the bottom, vss of pdr on top out to the right edge
    box(cell, "li1", pgr, edge_low)
    box(cell, "li1", (pdr[0], width), (snap(edge[0] - LI_EDGE), height))
    # q from pdl and pul up to its gate pad
    # q rises beside the well, clear of the vdda li of pul
    rise = snap(min(pul[0], vdda_x[0]) - LI_OVER_CUT - 0.06)
    box(cell, "li1", (q_pdl[0] - LI_OVER_CUT, rise), mid)
    box(cell, "li1", (rise - LI_SPACE, plan.pair_x[1]), plan.c_mid_cut)
    box(cell, "li1", plan.pair_x, (plan.c_mid_cut[0], plan.q_cut[1] + LI_OVER_CUT))
    # qb from pur and pdr down to its gate pad
    box(cell, "li1", (qb_pur[0] - LI_OVER_CUT, qb_pdr[1] + LI_OVER_CUT), mid)
    first = (qb_pur[0], snap(qb_pur[0] + LICON))
    box(cell, "li1", (first[0] - LI_OVER_CUT, first[1]), (plan.qb_cut[0], mid[1]))
    box(cell, "li1", (plan.pair_x[0] - LI_OVER_CUT, first[1]), plan.qb_cut)

    # metal 1 lines
    vss_x = middle((plan.a1, plan.b0))
    rbl_x = middle(part("read_access"))
    bl_x = middle(part("pass_gate_left"))
    blb_x = middle(part("pass_gate_right"))
    vdda_line = middle(plan.ntap_x)
    full = (0.0, height)
    for centre in (vss_x, rbl_x, bl_x, blb_x, vdda_line):
        box(cell, "met1", around(centre, LINE / 2), full)

    mcon(cell, around(vss_x, MCON / 2), low)
    mcon(cell, around(rbl_x, MCON / 2), high)
    mcon(cell, around(bl_x, MCON / 2), high)
    mcon(cell, around(blb_x, MCON / 2), low)
    mcon(cell, vdda_x, plan.c_low_cut)
    mcon(cell, plan.ntap_x, plan.ntap_cut)
    pur_mcon = around(middle(part("pull_up_right")), MCON / 2)
    mcon(cell, pur_mcon, high)
    box(cell, "met1", (vdda_line - LINE / 2, pur_mcon[1] + METAL_OVER_MCON_END), (high[0] - METAL_OVER_MCON_END, height))

    # vss rail contacts
    box(cell, "met1", around(vss_x, VIA_PAD / 2), (plan.vss_rail[0], height))
    via(cell, around(vss_x, VIA / 2), plan.vss_via)
    right_via = around(middle(plan.right_x), VIA / 2)
    mcon(cell, plan.right_x, edge)
    box(cell, "met1", (right_via[0] - METAL_OVER_VIA_END, width), (edge[0] - METAL_OVER_MCON, height))
    via(cell, right_via, plan.vss_via)

    # word line contacts
    mcon(cell, plan.left_x, plan.rwl_cut)
    left_via = around(middle(plan.left_x), VIA / 2)
    box(cell, "met1", (0.0, left_via[1] + METAL_OVER_VIA_END), (plan.rwl_track[0], plan.rwl_cut[1] + METAL_OVER_MCON_END))
    via(cell, left_via, plan.rwl_via)
    mcon(cell, plan.wwl_left_x, plan.wwl_left_cut)
    wwl_via = around(middle(plan.wwl_left_x), VIA / 2)
    box(cell, "met1", around(middle(plan.wwl_left_x), VIA_PAD / 2), (plan.wwl_track[0], plan.wwl_left_cut[1] + METAL_OVER_MCON_END))
    via(cell, wwl_via, plan.wwl_via)
    mcon(cell, plan.right_x, plan.wwl_right_cut)
    box(cell, "met1", (right_via[0] - METAL_OVER_VIA_END, width), (plan.wwl_right_cut[0] - METAL_OVER_MCON, plan.wwl_track[1]))
    via(cell, right_via, plan.wwl_via)

    # metal 2 tracks
    for track in (plan.vss_rail, plan.wwl_track, plan.rwl_track):
        box(cell, "met2", (0.0, width), track)

    box(cell, "prboundary", (0.0, width), (0.0, height))

    # ports
    pin(cell, "met2", "vss", 0.0, plan.vss_rail[0], width, plan.vss_rail[1])
    pin(cell, "met2", "wwl", 0.0, plan.wwl_track[0], width, plan.wwl_track[1])
    pin(cell, "met2", "rwl", 0.0, plan.rwl_track[0], width, plan.rwl_track[1])
    for name, centre in (("rbl", rbl_x), ("bl", bl_x), ("blb", blb_x), ("vdda", vdda_line)):
        x0, x1 = around(centre, LINE / 2)
        pin(cell, "met1", name, x0, 0.0, x1, height)
    return cell, plan


def draw(sizing):
    cell, _ = draw_cell(sizing)
    library = gdstk.Library(CELL)
    library.add(cell)
    return library


def pitch(sizing):
    plan = Plan(sizing)
    return plan.width, plan.height


def placements(columns, rows, width, height):
    """(origin, rotation, x_reflection) of each cell of an array, row by row."""
    found = []
    for row in range(rows):
        for column in range(columns):
            flip_x, flip_y = column % 2, row % 2
            x = (column + flip_x) * width
            y = (row + flip_y) * height
            if flip_x and flip_y:
                found.append(((x, y), math.pi, False))
            elif flip_x:
                found.append(((x, y), math.pi, True))
            elif flip_y:
                found.append(((x, y), 0.0, True))
            else:
                found.append(((x, y), 0.0, False))
    return found


def array(sizing, columns, rows, name=None):
    """Library of columns x rows bitcells in the array's mirrored tiling."""
    cell, plan = draw_cell(sizing)
    top = gdstk.Cell(name or f"sram8t_array_{columns}x{rows}")
    for origin, rotation, flip in placements(columns, rows, plan.width, plan.height):
        top.add(gdstk.Reference(cell, origin, rotation=rotation, x_reflection=flip))
    library = gdstk.Library(top.name)
    library.add(top, cell)
    return library
