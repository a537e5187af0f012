# ============================================================================
# column.py : sense amplifier and precharge of one column
# ============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tech  # noqa: E402

# ----------------------------------------------------------------------------
# Rules and pitches, um
# ----------------------------------------------------------------------------
PITCH      = 5.0     # column pitch along the wordline
CENTRE     = 2.5
CUT        = 0.17    # licon and mcon
CUT_PITCH  = 0.34
MCON_PITCH = 0.36
VIA        = 0.15
DIFF_END   = 0.06    # diffusion past a contact, away from the gate
TAP_END    = 0.12
LI_END     = 0.08
RAIL       = 0.48
BL_X       = 0.51    # bitline tracks on metal 2, mirrored about the centre
BLB_X      = PITCH - BL_X
TRACK      = 0.26    # metal 2 track width


# ----------------------------------------------------------------------------
# Shape helpers
# ----------------------------------------------------------------------------
class Sheet:
    """One cell being drawn, with its layout."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        tech.box(self.layout, self.cell, layer, x0, y0, x1, y1)

    def cuts(self, start, stop, pitch=CUT_PITCH):
        """Centres of the cuts that fit between start and stop."""
        count = max(1, math.floor((stop - start - CUT) / pitch + 1e-9) + 1)
        middle = (start + stop) / 2
        return [middle + (index - (count - 1) / 2) * pitch for index in range(count)]

    def contact_column(self, x, y0, y1, li_y0=None, li_y1=None):
        """Licons on a diffusion column from y0 to y1, with their li strip."""
        centres = self.cuts(y0, y1)
        for y in centres:
            self.box("licon", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        bottom = centres[0] - CUT / 2 - LI_END
        top = centres[-1] + CUT / 2 + LI_END
        self.box("li", x - CUT / 2, min(bottom, li_y0 if li_y0 is not None else bottom),
                 x + CUT / 2, max(top, li_y1 if li_y1 is not None else top))

    def contact_row(self, x0, x1, y, end=DIFF_END + 0.015):
        """Licons along a row from x0 to x1 at height y, with their li strip."""
        centres = self.cuts(x0 + end, x1 - end)
        for x in centres:
            self.box("licon", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        self.box("li", centres[0] - CUT / 2 - LI_END, y - CUT / 2,
                 centres[-1] + CUT / 2 + LI_END, y + CUT / 2)
        return centres

    def poly_contact(self, x, y, across=False):
        """Poly pad with licon, npc and li pad, centred on x, y."""
        self.box("poly", x - CUT / 2 - 0.08, y - CUT / 2 - 0.05, x + CUT / 2 + 0.08, y + CUT / 2 + 0.05)
        self.box("licon", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        self.box("npc", x - CUT / 2 - 0.1, y - CUT / 2 - 0.1, x + CUT / 2 + 0.1, y + CUT / 2 + 0.1)
        if across:
            self.box("li", x - CUT / 2 - LI_END, y - CUT / 2, x + CUT / 2 + LI_END, y + CUT / 2)
        else:
            self.box("li", x - CUT / 2, y - CUT / 2 - LI_END, x + CUT / 2, y + CUT / 2 + LI_END)

    def mcon(self, x, y):
        self.box("mcon", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    def via(self, x, y):
        """Via with its metal 1 and metal 2 pads."""
        pad = VIA / 2 + 0.085
        self.box("via", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.box("met1", x - pad, y - pad, x + pad, y + pad)
        self.box("met2", x - pad, y - pad, x + pad, y + pad)

    def gate(self, x, length, y0, y1):
        self.box("poly", x - length / 2, y0, x + length / 2, y1)

    def diffusion_row(self, contacts, y0, width):
        """Diffusion strip from the first to the last contact column."""
        self.box("diff", contacts[0] - CUT / 2 - DIFF_END, y0, contacts[-1] + CUT / 2 + DIFF_END, y0 + width)
        for x in contacts:
            self.contact_column(x, y0 + DIFF_END, y0 + width - DIFF_END)

    def tap_row(self, x0, x1, y0, y1):
        """Well or substrate tap with its li strip and mcons up to metal 1."""
        self.box("tap", x0, y0, x1, y1)
        y = (y0 + y1) / 2
        self.contact_row(x0, x1, y, end=TAP_END)
        for x in self.cuts(x0 + TAP_END, x1 - TAP_END, MCON_PITCH * 2):
            self.mcon(x, y)

    def port(self, layer, text, x0, y0, x1, y1):
        """Pin shape and label on metal, named as in the schematic."""
        self.box(f"{layer}_pin", x0, y0, x1, y1)
        tech.label(self.layout, self.cell, f"{layer}_label", text, (x0 + x1) / 2, (y0 + y1) / 2)


def bitline_tracks(sheet, top):
    """BL and BLB on metal 2 over the whole height, so columns stack."""
    for name, x in (("BL", BL_X), ("BLB", BLB_X)):
        sheet.box("met2", x - TRACK / 2, 0, x + TRACK / 2, top)
        sheet.port("met2", name, x - TRACK / 2, top - 0.6, x + TRACK / 2, top - 0.1)


# ----------------------------------------------------------------------------
# Sense amplifier
# ----------------------------------------------------------------------------
# The pair and the pull-ups are two diffusion islands each, mirrored about the
# centre. Each island holds one finger of both halves (ABBA across the cell),
# so SAP takes the outer drains and SAN the inner ones, both at island ends
# with equal junctions. One shared drain would leave SAP with the larger
# junction and gave the latch a 42 mV systematic offset.
def draw_sense_amp(layout):
    sheet = Sheet(layout, "sense_amp")
    box = sheet.box
    c = CENTRE

    # device sizes, as in the schematic
    pair_w    = 1.00
    pair_l    = 0.30
    tail_w    = 0.42
    iso_w     = 0.50

    # y levels
    se_line   = (0.93, 1.22)
    tail_y    = 1.40
    strap_y   = 1.90
    pair_top  = 4.20
    pair_y    = pair_top - pair_w
    sap_y     = 4.50          # SAP track and the contacts of the inner gates
    san_y     = 4.87          # SAN track and the contacts of the outer gates
    well_y    = 4.70
    latch_y   = 5.20          # pull-ups, fingers of 0.5/0.3
    drop_y    = 5.95          # VDD of the pull-ups onto metal 1
    iso_y     = (6.55, 7.30)  # isolation, gate across a horizontal strip
    iso_drain = 6.695
    iso_src   = 7.155
    se_gate   = (6.85, 7.00)
    implant_y = 7.48
    top       = 8.10

    # columns from the centre out: SAN drain, inner gate (SAP), tail or VDD,
    # outer gate (SAN), SAP drain
    san_x, inner_x, shared_x, outer_x, sap_x = 0.28, 0.705, 1.13, 1.555, 1.98
    sides = (-1, 1)

    # wells and implants
    box("nwell", 0, well_y, PITCH, top + 0.15)
    box("psdm", 0, -0.09, PITCH, 0.70)
    box("nsdm", 0, 0.70, PITCH, well_y)
    box("psdm", 0, well_y, PITCH, implant_y)
    box("nsdm", 0, implant_y, PITCH, top + 0.15)

    # substrate tap and VSS rail
    box("met1", 0, 0, PITCH, RAIL)
    sheet.tap_row(0.30, PITCH - 0.30, 0.035, 0.445)
    sheet.port("met1", "VSS", 0.1, 0.05, 0.6, 0.43)

    # tail pair on SE
    sheet.diffusion_row([c - 0.85, c, c + 0.85], tail_y, tail_w)
    box("li", c - CUT / 2, 0.155, c + CUT / 2, tail_y + 0.4)
    for side in sides:
        x = c + side * 0.425
        sheet.gate(x, 0.15, 0.94, tail_y + tail_w + 0.13)
        sheet.poly_contact(x, 1.075)
        sheet.mcon(x, 1.075)
    box("met1", 0, se_line[0], PITCH, se_line[1])
    sheet.port("met1", "SE", 0.1, se_line[0], 0.6, se_line[1])

    # the two tail columns are split by the gates, so strap them on metal 1
    for side in sides:
        sheet.mcon(c + side * 0.85, strap_y)
    box("met1", c - 0.85 - 0.145, strap_y - 0.115, c + 0.85 + 0.145, strap_y + 0.115)

    # tail up to the shared columns of the pair
    for side in sides:
        near, far = sorted((c + side * 0.85, c + side * shared_x))
        box("li", near - CUT / 2, tail_y + 0.1, far + CUT / 2, max(tail_y + tail_w, strap_y) + 0.2)
        box("li", c + side * shared_x - CUT / 2, strap_y - 0.1, c + side * shared_x + CUT / 2, pair_y + pair_w / 2)

    # input pair and pull-ups, one island of each a side
    for side in sides:
        columns = sorted(c + side * x for x in (san_x, shared_x, sap_x))
        sheet.diffusion_row(columns, pair_y, pair_w)
        sheet.diffusion_row(columns, latch_y, 0.5)

    # gates run from the pair to the pull-ups, longer below
    neck = latch_y - 0.12
    for side in sides:
        for x in (inner_x, outer_x):
            sheet.gate(c + side * x, pair_l, pair_y - 0.13, neck)
            sheet.gate(c + side * x, 0.3, neck, latch_y + 0.5 + 0.13)
        sheet.poly_contact(c + side * inner_x, sap_y)
        sheet.poly_contact(c + side * outer_x, san_y)
        sheet.mcon(c + side * inner_x, sap_y)
        sheet.mcon(c + side * outer_x, san_y)
    box("npc", c - outer_x - 0.185, sap_y - 0.185, c + outer_x + 0.185, san_y + 0.185)

    # drains of the pair and pull-ups joined on li through the gap
    for side in sides:
        for x in (san_x, sap_x):
            box("li", c + side * x - CUT / 2, pair_y + 0.1, c + side * x + CUT / 2, latch_y + 0.4)
        sheet.mcon(c + side * sap_x, sap_y)
        sheet.mcon(c + side * san_x, san_y)

    # SAP and SAN tracks, each rising to its isolation drain at its own end
    left_riser = c - sap_x
    right_riser = c + sap_x
    box("met1", left_riser - 0.145, sap_y - 0.115, c + sap_x + 0.145, sap_y + 0.115)
    box("met1", c - outer_x - 0.145, san_y - 0.115, c + sap_x + 0.145, san_y + 0.115)
    box("met1", left_riser - 0.115, sap_y - 0.115, left_riser + 0.115, iso_drain + 0.145)
    box("met1", right_riser - 0.115, san_y - 0.115, right_riser + 0.115, iso_drain + 0.145)
    sheet.mcon(left_riser, iso_drain)
    sheet.mcon(right_riser, iso_drain)
    sheet.port("met1", "SAP", c - 0.5, sap_y - 0.115, c - 0.2, sap_y + 0.115)
    sheet.port("met1", "SAN", c + 0.2, san_y - 0.115, c + 0.5, san_y + 0.115)

    # VDD of the pull-ups up to the rail on metal 1
    for side in sides:
        x = c + side * shared_x
        box("li", x - CUT / 2, latch_y + 0.1, x + CUT / 2, drop_y + CUT / 2 + LI_END)
        sheet.mcon(x, drop_y)
        box("met1", x - 0.115, drop_y - 0.145, x + 0.115, top - RAIL + 0.01)

    # isolation devices, BL side left and BLB side right
    for x0 in (0.35, PITCH - 0.35 - iso_w):
        box("diff", x0, iso_y[0], x0 + iso_w, iso_y[1])
        for y in (iso_drain, iso_src):
            sheet.contact_row(x0, x0 + iso_w, y)
            box("li", x0 + 0.075, y - CUT / 2, x0 + iso_w - 0.075, y + CUT / 2)
    box("poly", 0.22, se_gate[0], PITCH - 0.22, se_gate[1])
    sheet.poly_contact(c, 6.925)
    sheet.mcon(c, 6.925)
    sheet.via(c, 6.925)
    sheet.via(c, 1.075)
    box("met2", c - TRACK / 2, 1.075 - 0.16, c + TRACK / 2, 6.925 + 0.16)

    # bitlines onto the isolation sources
    for x in (BL_X, BLB_X):
        sheet.mcon(x, iso_src)
        sheet.via(x, iso_src)
    bitline_tracks(sheet, top)

    # n-well tap and VDD rail
    box("met1", 0, top - RAIL, PITCH, top)
    sheet.tap_row(0.30, PITCH - 0.30, 7.655, 8.065)
    sheet.port("met1", "VDD", 0.1, top - RAIL + 0.05, 0.6, top - 0.05)
    return sheet.cell


# ----------------------------------------------------------------------------
# Precharge
# ----------------------------------------------------------------------------
def draw_precharge(layout):
    sheet = Sheet(layout, "precharge")
    box = sheet.box
    c = CENTRE

    equalise_y = 0.40         # equaliser, 0.84 wide
    gate_bar   = (1.43, 1.70)
    load_y     = 1.90         # bitline loads
    load_w     = 3.5
    top        = load_y + load_w + 0.80

    box("nwell", 0, -0.15, PITCH, top + 0.15)
    box("psdm", 0, -0.15, PITCH, top - 0.62)
    box("nsdm", 0, top - 0.62, PITCH, top + 0.15)

    # equaliser between BL and BLB
    sheet.diffusion_row([c - 0.33, c + 0.33], equalise_y, 0.84)
    sheet.gate(c, 0.15, equalise_y - 0.13, gate_bar[1])

    # bitline loads, VDD shared in the middle
    sheet.diffusion_row([c - 0.68, c, c + 0.68], load_y, load_w)
    for side in (-1, 1):
        sheet.gate(c + side * 0.45, 0.15, gate_bar[0], load_y + load_w + 0.13)
    box("poly", c - 0.525, gate_bar[0], c + 0.525, gate_bar[1])
    sheet.poly_contact(c, 1.565, across=True)
    sheet.mcon(c, 1.565)
    box("met1", 0, 1.565 - 0.115, PITCH, 1.565 + 0.115)
    sheet.port("met1", "PCHG_N", 0.1, 1.45, 0.4, 1.68)

    # drains to the bitline tracks
    for side, x in ((-1, BL_X), (1, BLB_X)):
        for drain, y in ((c + side * 0.33, 0.82), (c + side * 0.68, load_y + load_w / 2)):
            sheet.mcon(drain, y)
            box("met1", min(drain, x) - 0.16, y - 0.16, max(drain, x) + 0.16, y + 0.16)
            sheet.via(x, y)
    bitline_tracks(sheet, top)

    # n-well tap and VDD rail
    box("li", c - CUT / 2, load_y + 0.1, c + CUT / 2, top - 0.255)
    box("met1", 0, top - RAIL, PITCH, top)
    sheet.tap_row(0.30, PITCH - 0.30, top - 0.445, top - 0.035)
    sheet.port("met1", "VDD", 0.1, top - RAIL + 0.05, 0.6, top - 0.05)
    return sheet.cell


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
def draw_all(out_dir):
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    for name, draw in (("sense_amp", draw_sense_amp), ("precharge", draw_precharge)):
        layout = tech.new_layout()
        draw(layout)
        layout.write(str(out / f"{name}.gds"))


if __name__ == "__main__":
    draw_all(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
