# ============================================================================
# replica.py : bitcell, replica column and sense-enable driver
# ============================================================================

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "cells"))
import tech  # noqa: E402
from column import CUT, PITCH, BL_X, BLB_X, TRACK, Sheet  # noqa: E402
from gen_replica_column import ROWS, load_gates, wordline_cells  # noqa: E402

# ----------------------------------------------------------------------------
# Bitcell plan, um
# ----------------------------------------------------------------------------
HEIGHT   = 4.40      # cell pitch along the bitline
RAIL     = 0.44      # VSS and VDDA rails, shared with the mirrored neighbour
WL_Y     = 0.75      # wordline strap on metal 1
WL_HALF  = 0.14
N_Y      = 1.05      # bottom of the nfet row
PG_W     = 0.64
PD_W     = 1.26
P_Y      = 3.25      # bottom of the pfet row
PU_W     = 0.42
WELL_Y   = 2.75
Q_Y      = 2.55      # q strap to the right inverter's gate
QB_Y     = 2.95      # qb strap to the left inverter's gate
TIE_Y    = 2.70      # where a replica cell's qb is reached from metal 1

# x of contacts and gates, left half; the right half is mirrored
BL_C  = BL_X
PG_G  = 0.75
Q_C   = 1.06
PD_G  = 1.30
VSS_C = 1.54
LEFT_PAD  = 2.10     # qb onto the left gate
RIGHT_PAD = 2.90     # q onto the right gate

# replica column tracks on metal 2
RWL_X  = 1.50
RWLC_X = 2.02
VSS_X  = 2.50
VDDA_X = 3.30

# wordline load, pairs of rows under one poly bar, at most seven gates a row
LOAD_PITCH = 0.48
LOAD_FIRST = 1.06
LOAD_ROW   = 7


def mirror_x(x):
    return PITCH - x


# ----------------------------------------------------------------------------
# Shared pieces
# ----------------------------------------------------------------------------
def via(sheet, x, y, track=TRACK):
    """Via onto a vertical metal 2 track, pads kept inside 0.28 um rails."""
    sheet.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    sheet.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    sheet.box("met2", x - track / 2, y - 0.16, x + track / 2, y + 0.16)


def metal_pad(sheet, x, y):
    sheet.mcon(x, y)
    sheet.box("met1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def vertical_li(sheet, x, y0, y1):
    sheet.box("li", x - CUT / 2, y0, x + CUT / 2, y1)


def port2(sheet, text, x, y0, y1, width=TRACK):
    sheet.port("met2", text, x - width / 2, y0, x + width / 2, y1)


# ----------------------------------------------------------------------------
# Bitcell
# ----------------------------------------------------------------------------
def draw_bitcell(layout, name="bitcell", ports=True):
    sheet = Sheet(layout, name)
    box = sheet.box
    top = HEIGHT

    # wells and implants
    box("psdm", 0, -0.125, PITCH, 0.56)
    box("nsdm", 0, 0.56, PITCH, WELL_Y)
    box("nwell", 0, WELL_Y, PITCH, top + 0.18)
    box("psdm", 0, WELL_Y, PITCH, top - 0.535)
    box("nsdm", 0, top - 0.535, PITCH, top + 0.125)

    # VSS rail on the substrate tap, VDDA rail on the n-well tap
    box("met1", 0, 0, PITCH, RAIL)
    sheet.tap_row(0.30, PITCH - 0.30, 0, 0.41)
    box("met1", 0, top - RAIL, PITCH, top)
    sheet.tap_row(0.30, PITCH - 0.30, top - 0.41, top)

    # wordline strap
    box("met1", 0, WL_Y - WL_HALF, PITCH, WL_Y + WL_HALF)

    for side in (1, -1):
        def at(x):
            return x if side == 1 else mirror_x(x)

        # pass gate and pull-down share one diffusion, wider under the pull-down
        box("diff", at(BL_C - 0.145), N_Y, at(Q_C + 0.145), N_Y + PG_W)
        box("diff", at(Q_C - 0.145), N_Y, at(VSS_C + 0.145), N_Y + PD_W)
        sheet.contact_column(at(BL_C), N_Y + 0.06, N_Y + PG_W - 0.06)
        sheet.contact_column(at(Q_C), N_Y + 0.06, N_Y + PD_W - 0.06)
        sheet.contact_column(at(VSS_C), N_Y + 0.06, N_Y + PD_W - 0.06, li_y0=0.12)

        # pass gate poly down to the wordline strap
        sheet.gate(at(PG_G), 0.15, WL_Y, N_Y + PG_W + 0.13)
        sheet.poly_contact(at(PG_G), WL_Y, across=True)
        sheet.mcon(at(PG_G), WL_Y)

        # bitline onto its metal 2 pad
        sheet.mcon(at(BL_C), N_Y + PG_W / 2)
        sheet.via(at(BL_C), N_Y + PG_W / 2)

        # pull-up
        box("diff", at(Q_C - 0.145), P_Y, at(VSS_C + 0.145), P_Y + PU_W)
        sheet.contact_column(at(Q_C), P_Y + 0.06, P_Y + PU_W - 0.06)
        sheet.contact_column(at(VSS_C), P_Y + 0.06, P_Y + PU_W - 0.06, li_y1=top - 0.12)

        # one gate line through pull-down and pull-up
        sheet.gate(at(PD_G), 0.15, N_Y - 0.13, P_Y + PU_W + 0.13)

        # storage node from the nfet row up to the pull-up drain
        vertical_li(sheet, at(Q_C), N_Y + 1.0, P_Y + 0.25)

    # cross-coupling: q on the right gate, qb on the left gate
    box("poly", mirror_x(PD_G) - 0.075, Q_Y - 0.10, RIGHT_PAD, Q_Y + 0.10)
    sheet.poly_contact(RIGHT_PAD, Q_Y, across=True)
    box("li", Q_C - CUT / 2, Q_Y - CUT / 2, RIGHT_PAD, Q_Y + CUT / 2)
    box("poly", LEFT_PAD, QB_Y - 0.10, PD_G + 0.075, QB_Y + 0.10)
    sheet.poly_contact(LEFT_PAD, QB_Y, across=True)
    box("li", LEFT_PAD, QB_Y - CUT / 2, mirror_x(Q_C) + CUT / 2, QB_Y + CUT / 2)

    if ports:
        sheet.port("met1", "VSS", 0.1, 0.05, 0.6, RAIL - 0.05)
        sheet.port("met1", "VDDA", 0.1, top - RAIL + 0.05, 0.6, top - 0.05)
        sheet.port("met1", "WL", 2.2, WL_Y - 0.1, 2.8, WL_Y + 0.1)
        pad = N_Y + PG_W / 2
        sheet.port("met2", "BL", BL_C - 0.1, pad - 0.1, BL_C + 0.1, pad + 0.1)
        sheet.port("met2", "BLB", BLB_X - 0.1, pad - 0.1, BLB_X + 0.1, pad + 0.1)
    return sheet.cell


# ----------------------------------------------------------------------------
# Replica column
# ----------------------------------------------------------------------------
def draw_load_pair(sheet, top, gates, track_x):
    """Two rows of wordline load gates under one poly bar, taps above and below.

    top is the upper tap's lower edge; returns the lower tap's lower edge and
    the bar's height.
    """
    box = sheet.box
    contacts = [LOAD_FIRST + LOAD_PITCH * index for index in range(gates + 1)]
    centres = [x + LOAD_PITCH / 2 for x in contacts[:-1]]
    row_a = (top - 0.31 - PG_W, top - 0.31)
    bar = row_a[0] - 0.30
    row_b = (bar - 0.30 - PG_W, bar - 0.30)
    tap = (row_b[0] - 0.31 - 0.41, row_b[0] - 0.31)

    for row, li_end in ((row_a, top + 0.20), (row_b, tap[1] - 0.205)):
        box("diff", contacts[0] - 0.145, row[0], contacts[-1] + 0.145, row[1])
        for x in contacts:
            sheet.contact_column(x, row[0] + 0.06, row[1] - 0.06,
                                 li_y0=min(li_end, row[0]), li_y1=max(li_end, row[1]))
    for x in centres:
        sheet.gate(x, 0.15, row_b[0] - 0.13, row_a[1] + 0.13)
    box("poly", centres[0] - 0.075, bar - 0.135, centres[-1] + 0.075, bar + 0.135)
    sheet.poly_contact(track_x, bar, across=True)
    sheet.mcon(track_x, bar)
    via(sheet, track_x, bar)
    box("nsdm", 0, row_b[0] - 0.16, PITCH, row_a[1] + 0.16)

    # substrate tap and VSS rail below
    box("psdm", 0, tap[0] - 0.125, PITCH, tap[1] + 0.125)
    box("met1", 0, tap[0] - 0.02, PITCH, tap[1] + 0.02)
    sheet.tap_row(0.30, PITCH - 0.30, tap[0], tap[1])
    via(sheet, VSS_X, (tap[0] + tap[1]) / 2, 0.30)
    return tap[0], bar


def draw_load(sheet, top, gates, track_x):
    """gates load gates on the track, in as few pairs of rows as fit.

    Returns the lowest tap's lower edge and the lowest bar's height.
    """
    columns = gates // 2
    pairs = -(-columns // LOAD_ROW)
    for pair in range(pairs):
        share = columns // pairs + (1 if pair < columns % pairs else 0)
        top, bar = draw_load_pair(sheet, top, share, track_x)
    return top, bar


def draw_replica_column(layout, bitcell):
    sheet = Sheet(layout, "replica_column")
    box = sheet.box
    top = ROWS * HEIGHT
    every, normal = [[number - 1 for number in group] for group in wordline_cells()]
    active = every + normal

    # cells mirrored in pairs, so that rails and wells are shared
    for index in range(ROWS):
        if index % 2 == 0:
            trans = db.DCplxTrans(1, 0, False, 0, index * HEIGHT)
        else:
            trans = db.DCplxTrans(1, 0, True, 0, (index + 1) * HEIGHT)
        sheet.cell.insert(db.DCellInstArray(bitcell.cell_index(), trans))

    def cell_y(index, y):
        return index * HEIGHT + y if index % 2 == 0 else (index + 1) * HEIGHT - y

    def vdda_rail(index):
        return (index // 2 * 2 + 1) * HEIGHT

    # wordline loads under the cells, then the RBL precharge
    low, rwl_bar = draw_load(sheet, 0.0, load_gates(len(every)), RWL_X)
    low, rwlc_bar = draw_load(sheet, low, load_gates(len(normal)), RWLC_X)
    bottom = draw_precharge_device(sheet, low)

    # RBL, the bitline of every cell
    box("met2", BL_X - TRACK / 2, bottom[1] - 0.16, BL_X + TRACK / 2, top - 1.0)
    port2(sheet, "RBL", BL_X, bottom[1] - 0.1, bottom[1] + 0.4)

    # RWL and RWLC onto the wordlines of their cells
    for name, x, bar, cells in (("RWL", RWL_X, rwl_bar, every), ("RWLC", RWLC_X, rwlc_bar, normal)):
        box("met2", x - TRACK / 2, bar - 0.16, x + TRACK / 2, cell_y(cells[-1], WL_Y) + 0.16)
        for index in cells:
            via(sheet, x, cell_y(index, WL_Y))
        port2(sheet, name, x, 2.0, 2.6)

    # VSS: every rail, and the wordlines of the idle cells
    box("met2", VSS_X - 0.15, low + 0.045, VSS_X + 0.15, top)
    for pair in range(ROWS // 2 + 1):
        y = min(max(2 * pair * HEIGHT, RAIL / 2), top - RAIL / 2)
        via(sheet, VSS_X, y, 0.30)
    for index in range(len(active), ROWS):
        via(sheet, VSS_X, cell_y(index, WL_Y), 0.30)
    port2(sheet, "VSS", VSS_X, 2.0, 2.6, 0.30)

    # VDDA: every n-well rail
    box("met2", VDDA_X - 0.15, HEIGHT - 0.3, VDDA_X + 0.15, top - HEIGHT + 0.3)
    for pair in range(ROWS // 2):
        via(sheet, VDDA_X, (2 * pair + 1) * HEIGHT, 0.30)
    port2(sheet, "VDDA", VDDA_X, HEIGHT + 0.4, HEIGHT + 1.0, 0.30)

    # discharging cells hold qb on the VDDA rail they share, BLB with it
    pad = N_Y + PG_W / 2
    for index in active:
        tie, rail = cell_y(index, TIE_Y), vdda_rail(index)
        sheet.mcon(mirror_x(Q_C), tie)
        box("met1", mirror_x(Q_C) - 0.145, min(tie, rail) - 0.145,
            mirror_x(Q_C) + 0.145, max(tie, rail) + 0.145)
        box("met2", BLB_X - TRACK / 2, min(cell_y(index, pad), rail) - 0.16,
            BLB_X + TRACK / 2, max(cell_y(index, pad), rail) + 0.16)
        via(sheet, BLB_X, rail)

    # idle cells: BLB on the VSS rails above the last discharging cell's
    first = cell_y(len(active), pad)
    box("met2", BLB_X - TRACK / 2, first - 0.16, BLB_X + TRACK / 2, top)
    for pair in range(ROWS // 2 + 1):
        y = min(2 * pair * HEIGHT, top - RAIL / 2)
        if y > first:
            via(sheet, BLB_X, y)
    return sheet.cell


def draw_precharge_device(sheet, tap_bottom):
    """RBL precharge pfet, 1.5/0.15, in its own n-well on VDD."""
    box = sheet.box
    well_top = tap_bottom - 0.38
    diff = (well_top - 0.33 - 1.5, well_top - 0.33)
    gate_x = BL_X + 0.25
    vdd_x = BL_X + 0.50
    tap = (diff[0] - 0.31 - 0.41, diff[0] - 0.31)

    box("nwell", 0, tap[0] - 0.18, PITCH, well_top)
    box("psdm", 0, tap[1] + 0.125, PITCH, tap_bottom)
    box("nsdm", 0, tap[0] - 0.125, PITCH, tap[1] + 0.125)
    box("diff", BL_X - 0.145, diff[0], vdd_x + 0.145, diff[1])
    sheet.contact_column(BL_X, diff[0] + 0.06, diff[1] - 0.06)
    sheet.contact_column(vdd_x, diff[0] + 0.06, diff[1] - 0.06, li_y0=tap[0] + 0.2)
    sheet.gate(gate_x, 0.15, diff[0] - 0.13, well_top)
    sheet.poly_contact(gate_x, well_top, across=True)
    sheet.mcon(gate_x, well_top)
    box("met1", gate_x - 0.16, well_top - 0.15, PITCH - 0.4, well_top + 0.15)
    sheet.port("met1", "PCHG_N", PITCH - 1.0, well_top - 0.1, PITCH - 0.5, well_top + 0.1)

    middle = (diff[0] + diff[1]) / 2
    sheet.mcon(BL_X, middle)
    via(sheet, BL_X, middle)

    box("met1", 0, tap[0] - 0.02, PITCH, tap[1] + 0.02)
    sheet.tap_row(0.30, PITCH - 0.30, tap[0], tap[1])
    sheet.port("met1", "VDD", 0.1, tap[0], 0.6, tap[1])
    return tap[0], middle


# ----------------------------------------------------------------------------
# Sense-enable driver
# ----------------------------------------------------------------------------
def draw_se_driver(layout):
    sheet = Sheet(layout, "se_driver")
    box = sheet.box
    width = 9.40
    n_y   = 0.90      # nfet row bottom
    p_y   = 5.15      # pfet row bottom
    low   = 4.25      # lower contact level in the gap
    high  = 4.80      # upper contact level in the gap
    well  = 4.50
    top   = 7.90

    box("psdm", 0, -0.125, width, 0.60)
    box("nsdm", 0, 0.60, width, well)
    box("nwell", 0, well, width, top + 0.15)
    box("psdm", 0, well, width, top - 0.58)
    box("nsdm", 0, top - 0.58, width, top + 0.15)
    box("npc", 0.55, 4.03, width - 0.55, 4.99)

    box("met1", 0, 0, width, 0.48)
    sheet.tap_row(0.30, width - 0.30, 0.035, 0.445)
    sheet.port("met1", "VSS", 0.1, 0.05, 0.6, 0.43)
    box("met1", 0, top - 0.48, width, top)
    sheet.tap_row(0.30, width - 0.30, top - 0.445, top - 0.035)
    sheet.port("met1", "VDD", 0.1, top - 0.43, 0.6, top - 0.05)

    def nfet(contacts, w):
        box("diff", contacts[0] - 0.145, n_y, contacts[-1] + 0.145, n_y + w)

    def pfet(contacts, w):
        box("diff", contacts[0] - 0.145, p_y, contacts[-1] + 0.145, p_y + w)

    def source(x, w, row):
        """Contact column tied to its rail on li."""
        if row == "n":
            sheet.contact_column(x, n_y + 0.06, n_y + w - 0.06, li_y0=0.24)
        else:
            sheet.contact_column(x, p_y + 0.06, p_y + w - 0.06, li_y1=top - 0.24)

    def drain(x, w, row):
        y0 = n_y if row == "n" else p_y
        sheet.contact_column(x, y0 + 0.06, y0 + w - 0.06)

    # detector, RBL to det
    nfet([0.60, 1.20], 0.42)
    pfet([0.60, 1.20], 2.0)
    source(0.60, 0.42, "n")
    source(0.60, 2.0, "p")
    drain(1.20, 0.42, "n")
    drain(1.20, 2.0, "p")
    sheet.gate(0.85, 0.15, n_y - 0.13, p_y + 2.0 + 0.13)
    sheet.poly_contact(0.85, low)
    metal_pad(sheet, 0.85, low)
    sheet.port("met1", "RBL", 0.75, low - 0.1, 0.95, low + 0.1)
    vertical_li(sheet, 1.20, n_y + 0.2, p_y + 0.3)

    # read gate: nfets in series from seb_i, pfets in parallel on VDD
    read_g, det_g = 2.14, 2.60
    nfet([1.90, 2.84], 3.0)
    pfet([1.90, 2.37, 2.84], 1.5)
    source(1.90, 3.0, "n")
    drain(2.84, 3.0, "n")
    source(1.90, 1.5, "p")
    drain(2.37, 1.5, "p")
    source(2.84, 1.5, "p")
    for x in (read_g, det_g):
        sheet.gate(x, 0.15, n_y - 0.13, p_y + 1.5 + 0.13)
    box("poly", 2.09 - 0.165, low - 0.135, read_g, low + 0.135)
    sheet.poly_contact(2.09, low, across=True)
    metal_pad(sheet, 2.09, low)
    sheet.port("met1", "READ_L", 1.99, low - 0.1, 2.19, low + 0.1)
    box("poly", det_g, high - 0.135, 2.65 + 0.165, high + 0.135)
    sheet.poly_contact(2.65, high, across=True)
    box("li", 1.20 - CUT / 2, high - CUT / 2, 2.65, high + CUT / 2)

    # seb_i from the nfet drain to the pfet drain, then to the SE driver gates
    sheet.mcon(2.84, 3.6)
    box("met1", 2.84 - 0.115, 3.6 - 0.145, 2.84 + 0.115, high + 0.145)
    sheet.mcon(2.37, p_y + 0.75)
    box("met1", 2.37 - 0.115, high - 0.145, 2.37 + 0.115, p_y + 0.75 + 0.145)
    box("met1", 2.37 - 0.115, high - 0.145, 3.45 + 0.145, high + 0.145)

    # SE driver, two nfet fingers of 1.5 and four pfet fingers of 1.5
    pitch = 0.48
    pull = 1.5
    contacts = [3.45 + pitch * index for index in range(5)]
    gates = [x + pitch / 2 for x in contacts[:-1]]
    nfet(contacts[:3], 1.5)
    pfet(contacts, pull)
    for index, x in enumerate(contacts):
        if index % 2 == 0:
            source(x, pull, "p")
            if index <= 2:
                source(x, 1.5, "n")
        else:
            drain(x, pull, "p")
            sheet.mcon(x, p_y + 1.0)
    drain(contacts[1], 1.5, "n")
    for index, x in enumerate(gates):
        sheet.gate(x, 0.15, (n_y - 0.13) if index < 2 else high, p_y + pull + 0.13)
    box("poly", 3.45 - 0.165, high - 0.135, gates[-1] + 0.075, high + 0.135)
    sheet.poly_contact(3.45, high, across=True)
    sheet.mcon(3.45, high)

    # SE: nfet drain, pfet drains and the SEB driver's gates
    se_x = contacts[1]
    sheet.mcon(se_x, 2.0)
    box("met1", se_x - 0.115, 2.0 - 0.145, se_x + 0.115, p_y + 1.0 + 0.145)
    box("met1", se_x - 0.115, p_y + 1.0 - 0.145, contacts[-2] + 0.115, p_y + 1.0 + 0.145)
    box("met1", se_x - 0.115, low - 0.145, 7.90 + 0.145, low + 0.145)
    sheet.port("met1", "SE", 5.0, low - 0.1, 5.4, low + 0.1)

    # SEB driver, two nfet fingers of 2.0 and two pfet fingers of 1.0
    seb = [7.90, 8.38, 8.86]
    nfet(seb, 2.0)
    pfet(seb, 1.0)
    for x in (seb[0], seb[2]):
        source(x, 2.0, "n")
        source(x, 1.0, "p")
    drain(seb[1], 2.0, "n")
    drain(seb[1], 1.0, "p")
    for x in (8.14, 8.62):
        sheet.gate(x, 0.15, n_y - 0.13, p_y + 2.0 + 0.13)
    box("poly", 7.90, low - 0.135, 8.62 + 0.075, low + 0.135)
    sheet.poly_contact(7.90, low, across=True)
    sheet.mcon(7.90, low)
    vertical_li(sheet, seb[1], n_y + 0.2, p_y + 0.3)
    metal_pad(sheet, seb[1], high)
    sheet.port("met1", "SEB", seb[1] - 0.1, high - 0.1, seb[1] + 0.1, high + 0.1)
    return sheet.cell


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
def draw_all(out_dir):
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)

    layout = tech.new_layout()
    draw_bitcell(layout)
    layout.write(str(out / "bitcell.gds"))

    layout = tech.new_layout()
    draw_replica_column(layout, draw_bitcell(layout, ports=False))
    layout.write(str(out / "replica_column.gds"))

    layout = tech.new_layout()
    draw_se_driver(layout)
    layout.write(str(out / "se_driver.gds"))


if __name__ == "__main__":
    draw_all(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
