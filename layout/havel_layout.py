# ---------------------------------------------------------------------------
# havel_layout.py  gdstk drawing of the HAVEL blocks
# ---------------------------------------------------------------------------
"""Draw the detector's five core blocks and the converter's eight on sky130.

Usage: python3 layout/havel_layout.py OUTDIR [CELL ...]
Each block is written as its own top cell to OUTDIR/CELL.gds.
"""

import math
import pathlib
import sys

import gdstk

# ---------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ---------------------------------------------------------------------------

NWELL    = (64, 20)
DIFF     = (65, 20)
TAP      = (65, 44)
POLY     = (66, 20)
POLY_RES = (66, 13)
LICON    = (66, 44)
LI       = (67, 20)
MCON     = (67, 44)
MET1     = (68, 20)
VIA      = (68, 44)
MET2     = (69, 20)
VIA2     = (69, 44)
MET3     = (70, 20)
VIA3     = (70, 44)
MET4     = (71, 20)
CAPM     = (89, 44)
NSDM     = (93, 44)
PSDM     = (94, 20)
NPC      = (95, 20)
RPM      = (86, 20)
BOUNDARY = (235, 4)

LABELS = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PINS   = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

GRID = 0.005

# ---------------------------------------------------------------------------
# Rule values used by the drawing functions (um)
# ---------------------------------------------------------------------------

CONTACT      = 0.17     # licon and mcon
LICON_PITCH  = 0.34
MCON_PITCH   = 0.36
SD_WIDTH     = 0.29     # diffusion beside a gate, one contact column
GATE_EXT     = 0.13     # poly past diffusion
GATE_CONTACT = 0.32     # diffusion edge to the gate contact
IMPLANT      = 0.125    # implant past diffusion or tap
WELL         = 0.18     # n-well past p diffusion or n tap
TAP_HEIGHT   = 0.41
RAIL         = 0.48     # met1 supply rail
VIA_SIZE     = 0.15
VIA2_SIZE    = 0.20
VIA3_SIZE    = 0.20

RES_WIDTH    = 0.35     # res_high_po_0p35
RES_HEAD     = 2.08     # poly past the body at each end, holding the contact slot
RES_PITCH    = 0.83


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABELS[layer][0], texttype=LABELS[layer][1]))


def pin(cell, layer, text, x0, y0, x1, y1):
    """A port: its metal, a pin shape and a label, in the block's top cell."""
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, PINS[layer], x0, y0, x1, y1)
    label(cell, layer, text, (x0 + x1) / 2, (y0 + y1) / 2)


def count_along(length, size, pitch, margin):
    """How many cuts of one size fit in a length with a margin at each end."""
    return max(1, int(math.floor((length - 2 * margin - size) / pitch + 1e-9)) + 1)


def cut_row(cell, layer, size, pitch, x0, x1, y0, y1, margin_x, margin_y):
    """Cuts centred in a rectangle, in rows and columns."""
    columns = count_along(x1 - x0, size, pitch, margin_x)
    rows = count_along(y1 - y0, size, pitch, margin_y)
    span_x = (columns - 1) * pitch + size
    span_y = (rows - 1) * pitch + size
    start_x = (x0 + x1 - span_x) / 2
    start_y = (y0 + y1 - span_y) / 2
    for column in range(columns):
        for row in range(rows):
            x = snap(start_x + column * pitch)
            y = snap(start_y + row * pitch)
            rect(cell, layer, x, y, x + size, y + size)
    return start_x, start_y, start_x + span_x, start_y + span_y


# ---------------------------------------------------------------------------
# Contact stacks
# ---------------------------------------------------------------------------

def via_stack(cell, x, y, bottom, top):
    """Vias between two metals (1 to 4) centred at x, y, with landing pads."""
    for level in range(bottom, top):
        if level == 1:
            half = VIA_SIZE / 2
            rect(cell, VIA, x - half, y - half, x + half, y + half)
            rect(cell, MET1, x - half - 0.055, y - half - 0.085, x + half + 0.055, y + half + 0.085)
            rect(cell, MET2, x - half - 0.055, y - half - 0.085, x + half + 0.055, y + half + 0.085)
        elif level == 2:
            half = VIA2_SIZE / 2
            rect(cell, VIA2, x - half, y - half, x + half, y + half)
            rect(cell, MET2, x - half - 0.04, y - half - 0.085, x + half + 0.04, y + half + 0.085)
            rect(cell, MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        elif level == 3:
            half = VIA3_SIZE / 2
            rect(cell, VIA3, x - half, y - half, x + half, y + half)
            rect(cell, MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
            rect(cell, MET4, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def li_to_met1(cell, x, y):
    """mcon with its li and met1 pads, centred at x, y."""
    half = CONTACT / 2
    rect(cell, MCON, x - half, y - half, x + half, y + half)
    rect(cell, LI, x - half, y - half - 0.08, x + half, y + half + 0.08)
    rect(cell, MET1, x - half - 0.03, y - half - 0.06, x + half + 0.03, y + half + 0.06)


# ---------------------------------------------------------------------------
# MOS, one finger
# ---------------------------------------------------------------------------

def mos(cell, kind, w, l, x, y, gate="top", implant=True):
    """One-finger MOS with its diffusion's lower left corner at x, y.

    The gate runs vertically, the source is the left column and the drain the
    right one. Each column gets a met1 strip; the gate gets a met1 pad above
    (gate="top") or below the diffusion. Returns the terminals' centres and
    the device's outline.
    """
    width = 2 * SD_WIDTH + l
    rect(cell, DIFF, x, y, x + width, y + w)

    # gate and its contact
    gate_x = x + SD_WIDTH + l / 2
    if gate == "top":
        contact_y = y + w + GATE_CONTACT + CONTACT / 2
        rect(cell, POLY, gate_x - l / 2, y - GATE_EXT, gate_x + l / 2, contact_y)
    else:
        contact_y = y - GATE_CONTACT - CONTACT / 2
        rect(cell, POLY, gate_x - l / 2, contact_y, gate_x + l / 2, y + w + GATE_EXT)
    pad = max(l, CONTACT + 2 * 0.08)
    rect(cell, POLY, gate_x - pad / 2, contact_y - CONTACT / 2 - 0.08, gate_x + pad / 2, contact_y + CONTACT / 2 + 0.08)
    half = CONTACT / 2
    rect(cell, LICON, gate_x - half, contact_y - half, gate_x + half, contact_y + half)
    rect(cell, NPC, gate_x - half - 0.1, contact_y - half - 0.1, gate_x + half + 0.1, contact_y + half + 0.1)
    rect(cell, LI, gate_x - half - 0.08, contact_y - half - 0.08, gate_x + half + 0.08, contact_y + half + 0.08)
    rect(cell, MCON, gate_x - half, contact_y - half, gate_x + half, contact_y + half)
    rect(cell, MET1, gate_x - half - 0.03, contact_y - half - 0.06, gate_x + half + 0.03, contact_y + half + 0.06)

    # source and drain columns
    columns = {}
    for name, left in (("s", x), ("d", x + SD_WIDTH + l)):
        center = left + SD_WIDTH / 2
        _, low, _, high = cut_row(cell, LICON, CONTACT, LICON_PITCH, center - half, center + half,
                                  y, y + w, 0, 0.04)
        rect(cell, LI, center - half, low - 0.08, center + half, high + 0.08)
        _, low, _, high = cut_row(cell, MCON, CONTACT, MCON_PITCH, center - half, center + half,
                                  low - 0.08, high + 0.08, 0, 0)
        rect(cell, MET1, center - half - 0.03, low - 0.06, center + half + 0.03, high + 0.06)
        columns[name] = (center, (low + high) / 2, low - 0.06, high + 0.06)

    # implant and well
    select = NSDM if kind == "n" else PSDM
    if implant:
        rect(cell, select, x - IMPLANT, y - IMPLANT, x + width + IMPLANT, y + w + IMPLANT)
    if kind == "p":
        rect(cell, NWELL, x - WELL, y - WELL, x + width + WELL, y + w + WELL)

    return {
        "s": columns["s"][:2], "d": columns["d"][:2], "g": (gate_x, contact_y),
        "s_span": columns["s"][2:], "d_span": columns["d"][2:],
        "box": (x, min(y, contact_y - 0.2), x + width, max(y + w, contact_y + 0.2)),
    }


# ---------------------------------------------------------------------------
# Taps, resistor segments and MIM plates
# ---------------------------------------------------------------------------

def tap_area(cell, kind, x0, y0, x1, y1):
    """Tap from (x0, y0) to (x1, y1) in its implant, IMPLANT past it on every side."""
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, PSDM if kind == "p" else NSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)


def tap(cell, kind, x0, x1, y, metal=True):
    """Horizontal tap strip from x0 to x1 with its lower edge at y.

    kind "p" ties the substrate, "n" an n-well (the well is drawn by the
    caller). The li strip is covered by a met1 strip when metal is set.
    """
    top = y + TAP_HEIGHT
    tap_area(cell, kind, x0, y, x1, top)
    left, low, right, high = cut_row(cell, LICON, CONTACT, LICON_PITCH, x0, x1, y, top, 0.12, 0.12)
    rect(cell, LI, left - 0.08, low, right + 0.08, high)
    if metal:
        left, low, right, high = cut_row(cell, MCON, CONTACT, MCON_PITCH, left - 0.08, right + 0.08, low, high, 0, 0)
        rect(cell, MET1, left - 0.06, low - 0.03, right + 0.06, high + 0.03)
    return (x0 + x1) / 2, (y + top) / 2


def tap_column(cell, kind, x, y0, y1):
    """Vertical tap strip with its left edge at x, from y0 to y1, under a met1 strip.

    Returns the met1 strip's centre line x.
    """
    right = x + TAP_HEIGHT
    tap_area(cell, kind, x, y0, right, y1)
    left, low, _, high = cut_row(cell, LICON, CONTACT, LICON_PITCH, x, right, y0, y1, 0.12, 0.12)
    rect(cell, LI, left, low - 0.08, left + CONTACT, high + 0.08)
    _, low, _, high = cut_row(cell, MCON, CONTACT, MCON_PITCH, left, left + CONTACT, low - 0.08, high + 0.08, 0, 0)
    rect(cell, MET1, left - 0.03, low - 0.06, left + CONTACT + 0.03, high + 0.06)
    return left + CONTACT / 2


def res_segment(cell, x, y, length):
    """One straight res_high_po segment, body from y to y + length, centred on x.

    Returns the met1 centres of the bottom and top contact heads.
    """
    half = RES_WIDTH / 2
    bottom, top = y - RES_HEAD, y + length + RES_HEAD
    rect(cell, POLY, x - half, bottom, x + half, top)
    rect(cell, POLY_RES, x - half, y, x + half, y + length)
    rect(cell, NPC, x - half - 0.095, bottom - 0.095, x + half + 0.095, top + 0.095)
    rect(cell, RPM, x - half - 0.46, bottom - 0.2, x + half + 0.46, top + 0.2)
    rect(cell, PSDM, x - half - 0.775, bottom - 0.775, x + half + 0.775, top + 0.775)
    heads = []
    for start, sign in ((y, -1), (y + length, 1)):
        end = start + sign * 2.0
        rect(cell, LICON, x - 0.095, start, x + 0.095, end)
        rect(cell, LI, x - half, start - sign * 0.08, x + half, end + sign * 0.08)
        low, high = sorted((start, end))
        cut_row(cell, MCON, CONTACT, MCON_PITCH, x - half, x + half, low, high, 0, 0.02)
        rect(cell, MET1, x - 0.125, low - 0.055, x + 0.125, high + 0.05)
        heads.append((x, (low + high) / 2))
    return heads


def mim(cell, x, y, w, l):
    """cap_mim_m3_1 of w by l um with its capm's lower left corner at x, y.

    The top plate is brought up to a met4 plate over the capm, the bottom
    plate is the met3 under it, which reaches 0.14 um past the capm on three
    sides and 1.4 um on the right, where the caller lands on it.
    Returns the met4 plate's and the met3 landing's centres.
    """
    rect(cell, CAPM, x, y, x + w, y + l)
    rect(cell, MET3, x - 0.14, y - 0.14, x + w + 1.4, y + l + 0.14)
    cut_row(cell, VIA3, VIA3_SIZE, 0.4, x, x + w, y, y + l, 0.3, 0.3)
    rect(cell, MET4, x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    return (x + w / 2, y + l / 2), (x + w + 0.84, y + l / 2)


# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------

def wire(cell, layer, x0, y0, x1, y1, width):
    """Straight horizontal or vertical wire of a width between two centres."""
    half = width / 2
    if abs(y1 - y0) < 1e-9:
        rect(cell, layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    elif abs(x1 - x0) < 1e-9:
        rect(cell, layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    else:
        raise ValueError("wires run straight")


def inverter_chain(cell, stages, input_name, output_name, x_start=0.6):
    """Inverters side by side between a vss rail (bottom) and a vdd rail (top).

    stages holds (wn, ln, wp, lp) for each stage. Gates are joined in met1,
    drains in met2, and each stage's output runs in met2 to the next gate.
    The input is a met1 pin at the left edge and the output a met2 pin at
    the right edge, both at mid height. Returns the rails' y, the right edge
    and the output's met2 end.
    """
    wn_max = max(stage[0] for stage in stages)
    wp_max = max(stage[2] for stage in stages)
    n_y = 1.2
    p_y = snap(n_y + wn_max + 1.6)
    mid = snap(n_y + wn_max + 0.8)
    tap_y = snap(p_y + wp_max + 0.6)
    top = tap_y - 0.035 + RAIL

    x = x_start
    previous = None
    devices = []
    for wn, ln, wp, lp in stages:
        gate_x = x + SD_WIDTH + max(ln, lp) / 2
        nmos = mos(cell, "n", wn, ln, gate_x - SD_WIDTH - ln / 2, n_y, gate="top")
        pmos = mos(cell, "p", wp, lp, gate_x - SD_WIDTH - lp / 2, p_y, gate="bottom")
        devices.append((nmos, pmos))

        # sources to the rails
        wire(cell, MET1, nmos["s"][0], nmos["s"][1], nmos["s"][0], RAIL / 2, 0.23)
        wire(cell, MET1, pmos["s"][0], pmos["s"][1], pmos["s"][0], top - RAIL / 2, 0.23)

        # gate line in met1, drains joined in met2
        wire(cell, MET1, gate_x, nmos["g"][1], gate_x, pmos["g"][1], 0.23)
        (dnx, dny), (dpx, dpy) = nmos["d"], pmos["d"]
        via_stack(cell, dnx, dny, 1, 2)
        via_stack(cell, dpx, dpy, 1, 2)
        wire(cell, MET2, dnx, dny, dnx, mid, 0.14)
        wire(cell, MET2, dnx, mid, dpx, mid, 0.14)
        wire(cell, MET2, dpx, mid, dpx, dpy, 0.14)

        # input from the left edge, or the previous output
        if previous is None:
            rect(cell, MET1, 0.2, mid - 0.145, gate_x, mid + 0.145)
            pin(cell, MET1, input_name, 0.2, mid - 0.145, 0.6, mid + 0.145)
        else:
            # the landing sits left of the gate, clear of this stage's drain met2
            landing = gate_x - 0.45
            via_stack(cell, landing, mid, 1, 2)
            rect(cell, MET1, landing, mid - 0.145, gate_x, mid + 0.145)
            wire(cell, MET2, previous, mid, landing, mid, 0.14)
        previous = max(dnx, dpx)
        x = snap(gate_x + max(ln, lp) / 2 + SD_WIDTH + 1.0)

        # a tall pfet gets a well tap beside it, so that no part of it lies
        # far from a tap
        if wp > 4.0:
            column_x = snap(gate_x + lp / 2 + SD_WIDTH + 0.4)
            strip = tap_column(cell, "n", column_x, p_y, p_y + wp)
            rect(cell, NSDM, column_x - IMPLANT, p_y + wp, column_x + TAP_HEIGHT + IMPLANT, tap_y)
            wire(cell, MET1, strip, p_y + wp / 2, strip, top - RAIL / 2, 0.23)
            x = snap(column_x + TAP_HEIGHT + 0.8)

    # rails with their taps, well over the pfet row
    right = snap(x - 0.2)
    rect(cell, MET1, 0, 0, right, RAIL)
    tap(cell, "p", 0.3, right - 0.3, 0.035)
    rect(cell, MET1, 0, top - RAIL, right, top)
    tap(cell, "n", 0.3, right - 0.3, tap_y)
    rect(cell, NWELL, 0, p_y - 0.5, right, top + 0.2)
    pin(cell, MET1, "vss", 0, 0, right, RAIL)
    pin(cell, MET1, "vdd", 0, top - RAIL, right, top)

    # output to the right edge
    if output_name:
        rect(cell, MET2, previous, mid - 0.15, right - 0.2, mid + 0.15)
        pin(cell, MET2, output_name, right - 0.6, mid - 0.15, right - 0.2, mid + 0.15)
    return {"top": top, "mid": mid, "right": right, "output": (previous, mid), "devices": devices}


def input_inv():
    """Input inverter: XMN 0.42/0.5 and XMP 12/0.5."""
    cell = gdstk.Cell("havel_input_inv")
    chain = inverter_chain(cell, [(0.42, 0.5, 12.0, 0.5)], "rc", "rcb")
    rect(cell, BOUNDARY, 0, 0, chain["right"], chain["top"])
    return cell


def buffer():
    """Output buffer: two inverters from q to flag."""
    cell = gdstk.Cell("havel_buffer")
    chain = inverter_chain(cell, [(0.42, 0.15, 0.84, 0.15), (0.84, 0.15, 1.68, 0.15)], "q", "flag")
    rect(cell, BOUNDARY, 0, 0, chain["right"], chain["top"])
    return cell


def clamp_driver():
    """Clamp driver: two inverters from rc to gate and the 22 um gate MIM."""
    cell = gdstk.Cell("havel_clamp_driver")
    chain = inverter_chain(cell, [(2.0, 0.5, 0.42, 0.15), (4.0, 0.15, 1.0, 0.15)], "rc", None)
    top, mid, right = chain["top"], chain["mid"], chain["right"]

    # gate capacitor, top plate on gate, bottom plate on vdd
    cap_x, cap_y, side = right + 2.5, 0.5, 22.0
    plate, landing = mim(cell, cap_x, cap_y, side, side)
    out_x, out_y = chain["output"]
    stack_x = right + 0.8
    rect(cell, MET2, out_x, out_y - 0.15, stack_x, out_y + 0.15)
    via_stack(cell, stack_x, out_y, 2, 4)
    wire(cell, MET4, stack_x, out_y, cap_x + 1.0, out_y, 0.6)

    # vdd rail on to the bottom plate's landing
    landing_x = landing[0]
    rect(cell, MET1, right - 0.5, top - RAIL, landing_x + 0.6, top)
    via_stack(cell, landing_x, top - RAIL / 2, 1, 3)

    pin(cell, MET4, "gate", stack_x - 0.3, out_y - 0.3, stack_x + 0.3, out_y + 0.3)
    rect(cell, BOUNDARY, 0, 0, landing_x + 1.0, cap_y + side + 0.5)
    return cell


def timer():
    """CR timer: R_T as 18 segments of 25 um, C_T a 32 um square MIM."""
    cell = gdstk.Cell("havel_timer")
    segments, length = 18, 25.0
    x0, y0 = 1.5, 4.0

    # R_T, joined bottom and top in turn
    heads = [res_segment(cell, x0 + index * RES_PITCH, y0, length) for index in range(segments)]
    for index in range(segments - 1):
        end = 0 if index % 2 == 0 else 1
        (xa, ya), (xb, _) = heads[index][end], heads[index + 1][end]
        rect(cell, MET1, xa - 0.125, ya - 1.0, xb + 0.125, ya + 1.0)
    right = x0 + (segments - 1) * RES_PITCH

    # C_T, top plate on rc
    cap_x, cap_y = right + 3.0, 2.0
    plate, landing = mim(cell, cap_x, cap_y, 32.0, 32.0)

    # rc: first head up to met4, over to the top plate
    rc_x, rc_y = heads[0][1][0], heads[0][1][1] + 2.2
    wire(cell, MET1, rc_x, heads[0][1][1], rc_x, rc_y, 0.25)
    via_stack(cell, rc_x, rc_y, 1, 4)
    wire(cell, MET4, rc_x, rc_y, cap_x + 1.0, rc_y, 0.6)
    wire(cell, MET4, cap_x + 1.0, rc_y, cap_x + 1.0, cap_y + 16.0, 0.6)

    # vss: last head to a substrate tap along the top
    top = rc_y + 2.0
    tap(cell, "p", x0 + 2 * RES_PITCH, right + 0.5, top)
    xv, yv = heads[-1][1]
    wire(cell, MET1, xv, yv, xv, top + TAP_HEIGHT / 2, 0.25)

    # ports
    pin(cell, MET1, "vss", x0 + 2 * RES_PITCH + 0.5, top, right + 0.2, top + TAP_HEIGHT)
    pin(cell, MET4, "rc", rc_x - 0.3, rc_y - 0.3, rc_x + 0.3, rc_y + 0.3)
    lx, ly = landing
    pin(cell, MET3, "vdd", lx - 0.5, ly - 1.0, lx + 0.5, ly + 1.0)
    rect(cell, BOUNDARY, 0, 0, cap_x + 32.0 + 2.5, max(top + 1.0, cap_y + 34.0))
    return cell

def latch():
    """Latch and bias leg, with R_B below the device rows."""
    cell = gdstk.Cell("havel_latch")
    segments, length = 120, 150.0
    x0, y0 = 2.0, 3.5
    right = x0 + (segments - 1) * RES_PITCH
    width = right + 2.0

    # R_B over its n-well, both free ends at the top
    heads = [res_segment(cell, x0 + index * RES_PITCH, y0, length) for index in range(segments)]
    for index in range(segments - 1):
        end = 0 if index % 2 == 0 else 1
        (xa, ya), (xb, _) = heads[index][end], heads[index + 1][end]
        rect(cell, MET1, xa - 0.125, ya - 1.0, xb + 0.125, ya + 1.0)

    # rails and taps, devices between them
    rail = y0 + length + 3.4
    row = rail + 1.0
    vss_rail = row + 11.0
    top = vss_rail + RAIL
    rect(cell, MET1, 0, rail, width, rail + RAIL)
    tap(cell, "n", 0.45, width - 0.45, rail + 0.035)
    rect(cell, MET1, 0, vss_rail, width, top)
    tap(cell, "p", 0.45, width - 0.45, vss_rail + 0.035)
    rect(cell, NWELL, 0.2, 0.3, width - 0.2, row + 2.6)

    # Tap the well along both sides of R_B too. Magic looks for a well's tap
    # within a window, and R_B's well is taller than that window.
    for left in (0.38, width - 0.38 - TAP_HEIGHT):
        bottom, upper = 0.6, rail - 0.4
        rect(cell, TAP, left, bottom, left + TAP_HEIGHT, upper)
        rect(cell, NSDM, left - IMPLANT, bottom - IMPLANT, left + TAP_HEIGHT + IMPLANT, rail)
        low_x, low_y, high_x, high_y = cut_row(cell, LICON, CONTACT, LICON_PITCH, left, left + TAP_HEIGHT,
                                               bottom, upper, 0.12, 0.12)
        rect(cell, LI, low_x, low_y - 0.08, high_x, high_y + 0.08)
        low_x, low_y, high_x, high_y = cut_row(cell, MCON, CONTACT, MCON_PITCH, low_x, high_x,
                                               low_y - 0.08, high_y + 0.08, 0, 0)
        rect(cell, MET1, low_x - 0.03, low_y - 0.06, high_x + 0.03, rail + RAIL / 2)

    def to_rail(x, y, level):
        wire(cell, MET1, x, y, x, level + RAIL / 2, 0.23)

    # C_vbp
    cap = mos(cell, "p", 10.0, 10.0, 1.0, row, gate="top")

    # C_vbp reaches 10 um above the rail's tap, so its well gets a tap on each side
    for left in (0.25, 11.95):
        strip = tap_column(cell, "n", left, row, row + 10.0)
        rect(cell, NSDM, left - IMPLANT, rail, left + TAP_HEIGHT + IMPLANT, row)
        wire(cell, MET1, strip, row + 5.0, strip, rail + RAIL / 2, 0.23)
    rect(cell, NWELL, 0.05, rail, 12.6, row + 10.2)
    to_rail(*cap["s"], rail)
    to_rail(*cap["d"], rail)

    # MPB (B) and Mp1 (A) units about a common centroid, a dummy (D) at each end
    pattern = "DBBABABBD"
    pitch = 2 * SD_WIDTH + 2.0 + 0.5
    start = 13.5
    units = [mos(cell, "p", 1.0, 2.0, start + index * pitch, row, gate="top", implant=False)
             for index in range(len(pattern))]
    rect(cell, PSDM, start - IMPLANT, row - IMPLANT, units[-1]["box"][2] + IMPLANT, row + 1.0 + IMPLANT)
    gate_y = units[0]["g"][1]
    for kind, unit in zip(pattern, units):
        to_rail(*unit["s"], rail)
        dx, dy = unit["d"]
        if kind == "D":
            to_rail(dx, dy, rail)
            wire(cell, MET1, unit["g"][0], gate_y, dx, gate_y, 0.29)
            wire(cell, MET1, dx, dy, dx, gate_y, 0.23)
        elif kind == "B":
            wire(cell, MET1, dx, dy, dx, gate_y, 0.23)
    wire(cell, MET1, units[1]["g"][0], gate_y, units[-2]["d"][0], gate_y, 0.29)

    # vbp: R_B's first head, C_vbp's gate and the gate bar
    vbp_y = cap["g"][1]
    vbp_x = units[1]["g"][0]
    head_x, head_y = heads[0][1]
    via_stack(cell, head_x, head_y, 1, 2)
    wire(cell, MET2, head_x, head_y, head_x, vbp_y, 0.26)
    via_stack(cell, head_x, vbp_y, 1, 2)
    wire(cell, MET1, head_x, vbp_y, vbp_x, vbp_y, 0.29)
    wire(cell, MET1, vbp_x, vbp_y, vbp_x, gate_y, 0.23)
    vbp_pin_x = (cap["g"][0] + vbp_x) / 2
    pin(cell, MET1, "vbp", vbp_pin_x - 0.4, vbp_y - 0.145, vbp_pin_x + 0.4, vbp_y + 0.145)

    # R_B's last head to vss
    head_x, head_y = heads[-1][1]
    via_stack(cell, head_x, head_y, 1, 2)
    wire(cell, MET2, head_x, head_y, head_x, vss_rail + RAIL / 2, 0.26)
    via_stack(cell, head_x, vss_rail + RAIL / 2, 1, 2)

    # Mfb, Mp2 and the n-devices
    feedback_x = 42.0
    feedback = mos(cell, "p", 0.42, 8.0, feedback_x, row, gate="top")
    mp2_x = feedback_x + 2 * SD_WIDTH + 8.0 + 1.5
    mp2 = mos(cell, "p", 2.0, 0.15, mp2_x, row, gate="top")
    to_rail(*feedback["s"], rail)
    to_rail(*mp2["s"], rail)
    n_top = vss_rail - 0.6
    mn1 = mos(cell, "n", 4.0, 0.5, feedback_x + 1.0, n_top - 4.0, gate="bottom", implant=False)
    mn1b = mos(cell, "n", 4.0, 0.5, feedback_x + 2.35, n_top - 4.0, gate="bottom", implant=False)
    rect(cell, NSDM, mn1["box"][0] - IMPLANT, n_top - 4.0 - IMPLANT, mn1b["box"][2] + IMPLANT, n_top + IMPLANT)
    q_x = mp2_x + 1.2
    mn2 = mos(cell, "n", 0.42, 1.0, q_x - (2 * SD_WIDTH + 1.0 - SD_WIDTH / 2), n_top - 0.42, gate="bottom")
    for device in (mn1, mn1b, mn2):
        wire(cell, MET1, device["s"][0], device["s"][1], device["s"][0], vss_rail + RAIL / 2, 0.23)
    wire(cell, MET1, mn1["g"][0], mn1["g"][1], mn1b["g"][0], mn1b["g"][1], 0.23)

    # node a on met2
    a_y = row + 3.2
    drops = [units[index]["d"] for index, kind in enumerate(pattern) if kind == "A"]
    drops += [feedback["d"], mp2["g"], (mn1["d"][0], mn1["d"][1] - 1.0), (mn1b["d"][0], mn1b["d"][1] - 1.0)]
    for x, y in drops:
        via_stack(cell, x, y, 1, 2)
        wire(cell, MET2, x, y, x, a_y, 0.26)
    wire(cell, MET2, drops[0][0], a_y, mp2["g"][0], a_y, 0.26)
    label(cell, MET2, "a", mp2["g"][0] - 2.0, a_y)

    # C_a, top plate on node a
    plate, landing = mim(cell, 25.0, row + 5.0, 4.0, 4.0)
    via_stack(cell, plate[0], a_y, 2, 4)
    wire(cell, MET4, plate[0], a_y, plate[0], plate[1], 0.6)
    via_stack(cell, landing[0], landing[1], 1, 3)
    wire(cell, MET1, landing[0], landing[1], landing[0], vss_rail + RAIL / 2, 0.23)

    # q
    q_y = row + 4.4
    wire(cell, MET1, mp2["d"][0], mp2["d"][1] - 0.5, q_x, mp2["d"][1] - 0.5, 0.23)
    wire(cell, MET1, q_x, mp2["d"][1] - 0.5, q_x, mn2["d"][1], 0.23)
    wire(cell, MET1, feedback["g"][0], feedback["g"][1], feedback["g"][0], q_y, 0.23)
    wire(cell, MET1, feedback["g"][0], q_y, q_x + 1.5, q_y, 0.29)

    # ports
    pin(cell, MET1, "vdd", 0, rail, width, rail + RAIL)
    pin(cell, MET1, "vss", 0, vss_rail, width, top)
    pin(cell, MET1, "q", q_x + 0.8, q_y - 0.145, q_x + 1.5, q_y + 0.145)
    for name, device in (("rc", mn1), ("rcb", mn2)):
        gx, gy = device["g"]
        pin(cell, MET1, name, gx - 1.2, gy - 0.145, gx, gy + 0.145)
    rect(cell, BOUNDARY, 0, 0, width, top)
    return cell


# ---------------------------------------------------------------------------
# dn channel latch
# ---------------------------------------------------------------------------

DNWELL = (64, 18)

# Rule values of the isolated p-well (um)
NDIFF_TO_NWELL = 0.34     # n+ diffusion to n-well
PTAP_TO_NWELL  = 0.13     # p+ tap to n-well
DIFF_TO_TAP    = 0.27
HOLE_IN_DNWELL = 1.03     # n-well past the p-well, inside the deep n-well
NWELL_PAST_DN  = 0.40     # n-well past the deep n-well, outside


def dn_latch():
    """dn channel latch, its detector XMD in an isolated p-well above the rows.

    The rows hold vss, the nfets, the pfets and vdd. The rails, their
    implants and vbp (met3) run across the whole width, so copies abut side
    by side. g and d leave at the top edge, q, qn1 and qn2 at the bottom,
    each on a met2 stub.
    """
    cell = gdstk.Cell("havel_dn_latch")
    width = 17.8

    def to_level(x, y, level):
        wire(cell, MET1, x, y, x, level, 0.23)

    # vss rail, Mn2 and the kick inverter's nfet
    n_y = 1.2
    mn2 = mos(cell, "n", 0.42, 15.0, 0.6, n_y, gate="top", implant=False)
    mni_x = mn2["box"][2] + 0.4
    mni = mos(cell, "n", 0.42, 0.15, mni_x, n_y, gate="top", implant=False)
    rect(cell, NSDM, 0.6 - IMPLANT, n_y - IMPLANT, mni["box"][2] + IMPLANT, n_y + 0.42 + IMPLANT)
    rect(cell, MET1, 0, 0, width, RAIL)
    tap(cell, "p", 0.3, width - 0.3, 0.035)
    rect(cell, PSDM, 0, 0.035 - IMPLANT, width, 0.035 + TAP_HEIGHT + IMPLANT)
    for device in (mn2, mni):
        to_level(device["s"][0], device["s"][1], RAIL / 2)

    # pfet row: the three Mp1 units, Mfb, Mpn1, Mpn2, Mp2 and the kick
    # inverter's pfet.
    # Mp2's drain sits over Mn2's and the inverter's pfet over its nfet, so
    # q and qb drop straight down.
    p_y = 3.6
    q_x = mn2["d"][0]
    mp2 = mos(cell, "p", 1.0, 0.15, q_x - (SD_WIDTH + 0.15 + SD_WIDTH / 2), p_y, gate="bottom", implant=False)
    mpn2 = mos(cell, "p", 1.0, 0.15, mp2["box"][0] - 0.5 - (2 * SD_WIDTH + 0.15), p_y, gate="bottom", implant=False)
    mpn1 = mos(cell, "p", 1.0, 0.15, mpn2["box"][0] - 0.5 - (2 * SD_WIDTH + 0.15), p_y, gate="bottom", implant=False)
    mfb = mos(cell, "p", 0.42, 0.5, mpn1["box"][0] - 0.5 - (2 * SD_WIDTH + 0.5), p_y, gate="top", implant=False)
    mp1_x = mn2["g"][0] - SD_WIDTH / 2
    mp1 = mos(cell, "p", 1.0, 2.0, mp1_x, p_y, gate="bottom", implant=False)
    mp1_units = [mos(cell, "p", 1.0, 2.0, mp1_x - index * 3.08, p_y, gate="bottom", implant=False)
                 for index in (1, 2)]
    mpi = mos(cell, "p", 0.84, 0.15, mni_x, p_y, gate="bottom", implant=False)
    pfets = (mp1, *mp1_units, mfb, mpn1, mpn2, mp2, mpi)
    rect(cell, PSDM, mp1_units[-1]["box"][0] - IMPLANT, p_y - IMPLANT, mpi["box"][2] + IMPLANT, p_y + 1.0 + IMPLANT)

    # vdd rail with its tap, one n-well from the pfets up to the deep n-well
    tap_y = p_y + 1.0 + 0.6
    rail = tap_y - 0.035
    rail_y = rail + RAIL / 2
    rect(cell, MET1, 0, rail, width, rail + RAIL)
    tap(cell, "n", 0.3, width - 0.3, tap_y)
    rect(cell, NSDM, 0, tap_y - IMPLANT, width, tap_y + TAP_HEIGHT + IMPLANT)
    for device in pfets:
        to_level(device["s"][0], device["s"][1], rail_y)
    to_level(mn2["g"][0], mn2["g"][1], mp1["s"][1])

    # Detector in its p-well: the well is the hole of the n-well ring, as
    # small as the n+ diffusion and the p+ tap allow, and the deep n-well
    # reaches past it by the ring's inner overlap. Its drain lines up with
    # Mp1's, so node a drops straight down.
    dn_bottom = p_y + 1.0 + 0.3
    hole_y = dn_bottom + HOLE_IN_DNWELL
    ptap_y = hole_y + PTAP_TO_NWELL
    det_y = ptap_y + TAP_HEIGHT + DIFF_TO_TAP
    det_x = mp1["d"][0] - (SD_WIDTH + 0.15 + SD_WIDTH / 2)
    det_width = 2 * SD_WIDTH + 0.15
    det = mos(cell, "n", 8.0, 0.15, det_x, det_y, gate="top", implant=False)
    tap(cell, "p", det_x, det_x + det_width, ptap_y)
    rect(cell, NSDM, det_x - IMPLANT, ptap_y + TAP_HEIGHT + IMPLANT, det_x + det_width + IMPLANT, det_y + 8.0 + IMPLANT)
    rect(cell, LI, det_x + 0.1, ptap_y + 0.05, det_x + det_width - 0.1, ptap_y + TAP_HEIGHT - 0.05)

    hole = (det_x - NDIFF_TO_NWELL, hole_y, det_x + det_width + NDIFF_TO_NWELL, det_y + 8.0 + NDIFF_TO_NWELL)
    deep = (hole[0] - HOLE_IN_DNWELL, dn_bottom, hole[2] + HOLE_IN_DNWELL, hole[3] + HOLE_IN_DNWELL)
    outer = (deep[0] - NWELL_PAST_DN, deep[1] - NWELL_PAST_DN, deep[2] + NWELL_PAST_DN, deep[3] + NWELL_PAST_DN)
    rect(cell, DNWELL, *deep)
    for box in ((outer[0], outer[1], hole[0], outer[3]), (hole[2], outer[1], outer[2], outer[3]),
                (hole[0], outer[1], hole[2], hole[1]), (hole[0], hole[3], hole[2], outer[3])):
        rect(cell, NWELL, *box)
    rect(cell, NWELL, 0, p_y - 0.7, width, tap_y + TAP_HEIGHT + WELL)

    # ring tap beside the p-well, down to the vdd rail
    ring_x = hole[2] + 0.3
    strip = tap_column(cell, "n", ring_x, hole[1], hole[3])
    tap_area(cell, "n", ring_x, tap_y + TAP_HEIGHT, ring_x + TAP_HEIGHT, hole[1])
    wire(cell, MET1, strip, hole[1] + 0.4, strip, rail_y, 0.23)

    # d: the p-well tap joins the source
    sx, sy = det["s"]
    rect(cell, MET1, sx - 0.115, ptap_y + 0.1, det_x + det_width / 2 + 0.145, ptap_y + TAP_HEIGHT - 0.1)
    wire(cell, MET1, sx, ptap_y + TAP_HEIGHT / 2, sx, sy, 0.23)

    # node a: detector drain, Mp1 and Mfb drains, the gates of Mp2 and
    # Mpn1, Mpn2 on a met1 bar under the row, and the MIM top plates
    gate_y = mp2["g"][1]
    a_x = mp1["d"][0]
    wire(cell, MET1, a_x, mp1["d"][1], a_x, gate_y, 0.23)
    wire(cell, MET1, mfb["d"][0], mfb["d"][1], mfb["d"][0], gate_y, 0.23)
    wire(cell, MET1, a_x, gate_y, mp2["g"][0], gate_y, 0.23)
    a_low = mp1["d"][1] + 0.25
    a_high = det_y + 0.8
    via_stack(cell, a_x, a_low, 1, 2)
    via_stack(cell, a_x, a_high, 1, 4)

    # the other two Mp1 units: drains to node a on met2, gates up to vbp
    for unit in mp1_units:
        via_stack(cell, unit["d"][0], a_low, 1, 2)
        via_stack(cell, *unit["g"], 1, 3)
    wire(cell, MET2, mp1_units[-1]["d"][0], a_low, a_x, a_low, 0.26)
    wire(cell, MET2, a_x, a_low, a_x, a_high, 0.26)
    label(cell, MET2, "a", a_x, (a_low + a_high) / 2)

    # C_a (node a to vdd) left of the well, C_k (node a to qb) right of it
    cap_y = a_high - 1.0
    plate_a, landing_a = mim(cell, 4.0, cap_y, 2.0, 2.0)
    plate_k, landing_k = mim(cell, outer[2] + 0.6, cap_y, 2.0, 2.0)
    wire(cell, MET4, plate_a[0], a_high, plate_k[0], a_high, 0.6)
    via_stack(cell, landing_a[0], landing_a[1], 1, 3)
    wire(cell, MET1, landing_a[0], landing_a[1], landing_a[0], rail_y, 0.23)

    # qb: kick inverter drains to C_k's bottom plate
    qb_x, qb_y = mpi["d"][0], mpi["d"][1] + 0.1
    via_stack(cell, qb_x, qb_y, 1, 3)
    via_stack(cell, mni["d"][0], mni["d"][1], 1, 2)
    wire(cell, MET2, qb_x, mni["d"][1], qb_x, qb_y, 0.26)
    wire(cell, MET3, landing_k[0], landing_k[1], qb_x, landing_k[1], 0.4)
    wire(cell, MET3, qb_x, landing_k[1], qb_x, qb_y, 0.4)

    # q: Mp2 and Mn2 drains, the gates of Mfb and the kick inverter
    mid_y = (mn2["g"][1] + gate_y) / 2
    fb_x, fb_y = mfb["g"]
    via_stack(cell, fb_x, fb_y, 1, 2)
    via_stack(cell, q_x, fb_y, 1, 2)
    wire(cell, MET2, fb_x, fb_y, q_x, fb_y, 0.14)
    via_stack(cell, q_x, mid_y, 1, 2)
    via_stack(cell, q_x, mn2["d"][1], 1, 2)
    wire(cell, MET2, q_x, fb_y, q_x, 0, 0.26)
    wire(cell, MET1, q_x, mid_y, mni["g"][0], mid_y, 0.23)
    wire(cell, MET1, mni["g"][0], mni["g"][1], mni["g"][0], mpi["g"][1], 0.23)

    # qn1, qn2: the copies of Mp2 drop to the bottom edge
    for name, device in (("qn1", mpn1), ("qn2", mpn2)):
        x, y = device["d"][0], device["d"][1] - 0.25
        via_stack(cell, x, y, 1, 2)
        wire(cell, MET2, x, y, x, 0, 0.26)
        pin(cell, MET2, name, x - 0.13, 0, x + 0.13, 0.5)
    pin(cell, MET2, "q", q_x - 0.13, 0, q_x + 0.13, 0.5)

    # vbp in met3 across the cell
    vbp_x, vbp_y = mp1["g"]
    via_stack(cell, vbp_x, vbp_y, 1, 3)

    # g and d up to the top edge
    top = outer[3] + 0.3
    gx, gy = det["g"]
    via_stack(cell, gx, gy, 1, 2)
    wire(cell, MET2, gx, gy, gx, top, 0.26)
    d_x, d_y = sx - 1.0, det_y + 7.5
    wire(cell, MET1, sx, d_y, d_x, d_y, 0.23)
    via_stack(cell, d_x, d_y, 1, 2)
    wire(cell, MET2, d_x, d_y, d_x, top, 0.26)

    # ports
    pin(cell, MET1, "vss", 0, 0, width, RAIL)
    pin(cell, MET1, "vdd", 0, rail, width, rail + RAIL)
    pin(cell, MET3, "vbp", 0, vbp_y - 0.15, width, vbp_y + 0.15)
    pin(cell, MET2, "g", gx - 0.13, top - 0.5, gx + 0.13, top)
    pin(cell, MET2, "d", d_x - 0.13, top - 0.5, d_x + 0.13, top)
    rect(cell, BOUNDARY, 0, 0, width, top)
    return cell


# ---------------------------------------------------------------------------
# Converter: shared drawing functions
# ---------------------------------------------------------------------------

def fingers(cell, kind, count, w, l, x, y):
    """count gates of w by l on one diffusion, its lower left corner at x, y.

    Source and drain columns alternate from the left, so both outer columns
    are sources when count is even. The gates run vertically into a poly bar
    above the diffusion, contacted above each inner source column. Returns the
    source and drain columns (centre x, met1 bottom and top), the gate
    contacts' centres and the outline.
    """
    pitch = SD_WIDTH + l
    width = (count + 1) * SD_WIDTH + count * l
    half = CONTACT / 2
    rect(cell, DIFF, x, y, x + width, y + w)

    # gates and the bar that joins them
    contact_y = y + w + GATE_CONTACT + half
    bar_low, bar_high = contact_y - half - 0.08, contact_y + half + 0.08
    for index in range(count):
        left = x + SD_WIDTH + index * pitch
        rect(cell, POLY, left, y - GATE_EXT, left + l, bar_high)
    rect(cell, POLY, x + SD_WIDTH, bar_low, x + width - SD_WIDTH, bar_high)

    # source and drain columns
    columns = []
    for index in range(count + 1):
        center = x + index * pitch + SD_WIDTH / 2
        _, low, _, high = cut_row(cell, LICON, CONTACT, LICON_PITCH, center - half, center + half,
                                  y, y + w, 0, 0.04)
        rect(cell, LI, center - half, low - 0.08, center + half, high + 0.08)
        _, low, _, high = cut_row(cell, MCON, CONTACT, MCON_PITCH, center - half, center + half,
                                  low - 0.08, high + 0.08, 0, 0)
        rect(cell, MET1, center - half - 0.03, low - 0.06, center + half + 0.03, high + 0.06)
        columns.append((center, low - 0.06, high + 0.06))

    # gate contacts above the inner sources
    gates = []
    for index in range(2, count, 2):
        gate_x = columns[index][0]
        rect(cell, LICON, gate_x - half, contact_y - half, gate_x + half, contact_y + half)
        rect(cell, LI, gate_x - half - 0.08, contact_y - half - 0.08, gate_x + half + 0.08, contact_y + half + 0.08)
        rect(cell, MCON, gate_x - half, contact_y - half, gate_x + half, contact_y + half)
        rect(cell, MET1, gate_x - half - 0.03, contact_y - half - 0.06, gate_x + half + 0.03, contact_y + half + 0.06)
        gates.append((gate_x, contact_y))
    rect(cell, NPC, gates[0][0] - half - 0.1, contact_y - half - 0.1, gates[-1][0] + half + 0.1, contact_y + half + 0.1)

    # implant and well
    rect(cell, NSDM if kind == "n" else PSDM, x - IMPLANT, y - IMPLANT, x + width + IMPLANT, y + w + IMPLANT)
    if kind == "p":
        rect(cell, NWELL, x - WELL, y - WELL, x + width + WELL, y + w + WELL)

    return {"s": columns[0::2], "d": columns[1::2], "g": gates, "box": (x, y - GATE_EXT, x + width, bar_high)}


def replica_fingers(cell, count, w, l, x, y):
    """Diode-connected nfet fingers, as the replicas are drawn.

    Sources drop to the vss rail, and drains and gates rise to one met1 line
    above the gate bar. Returns the fingers and that line's y.
    """
    replica = fingers(cell, "n", count, w, l, x, y)
    for column_x, low, _ in replica["s"]:
        wire(cell, MET1, column_x, low, column_x, RAIL / 2, 0.23)
    join_y = replica["g"][0][1] + 0.5
    for column_x, _, high in replica["d"]:
        wire(cell, MET1, column_x, high, column_x, join_y, 0.23)
    for gate_x, gate_y in replica["g"]:
        wire(cell, MET1, gate_x, gate_y, gate_x, join_y, 0.23)
    return replica, join_y


def series(cell, kind, w, l, count, x, y, gate="top"):
    """count equal MOS in series on one diffusion, each drain the next one's source."""
    return [mos(cell, kind, w, l, x + index * (SD_WIDTH + l), y, gate=gate) for index in range(count)]


def res_row(cell, x, y, length):
    """res_high_po segment lying along x, body from x to x + length, centred on y.

    res_segment drawn in a scratch cell and mirrored about the diagonal.
    Returns the met1 centres of the left and right contact heads.
    """
    scratch = gdstk.Cell("res_row")
    heads = res_segment(scratch, y, x, length)
    for polygon in scratch.polygons:
        cell.add(gdstk.Polygon(polygon.points[:, ::-1], layer=polygon.layer, datatype=polygon.datatype))
    return [(head_y, head_x) for head_x, head_y in heads]


def rails(cell, width, vss_top, vdd_bottom, vdd_top):
    """vss rail and substrate tap along the bottom, vdd rail and well tap at vdd_bottom."""
    rect(cell, MET1, 0, 0, width, vss_top)
    tap(cell, "p", 0.45, width - 0.45, 0.035)
    rect(cell, MET1, 0, vdd_bottom, width, vdd_top)
    tap(cell, "n", 0.45, width - 0.45, vdd_bottom + 0.035)
    pin(cell, MET1, "vss", 0, 0, width, vss_top)
    pin(cell, MET1, "vdd", 0, vdd_bottom, width, vdd_top)


# ---------------------------------------------------------------------------
# Up bias: vref replica with its feed, and the supply-good node
# ---------------------------------------------------------------------------

def up_bias():
    """Up bias: replica of eight 2/0.25 fingers, its feed, CREF and the sg leg."""
    cell = gdstk.Cell("havel_up_bias")
    width = 19.0
    n_y = 1.2

    # feed blocking diode, feed on the left column
    block = mos(cell, "n", 1.0, 0.5, 1.0, n_y, gate="top")
    feed_x = block["s"][0]
    wire(cell, MET1, block["g"][0], block["g"][1], feed_x, block["g"][1], 0.23)

    # replica, gate on its drains
    replica, vref_y = replica_fingers(cell, 8, 2.0, 0.25, 2.8, n_y)
    vref_x = block["d"][0]
    wire(cell, MET1, vref_x, block["d"][1], vref_x, vref_y, 0.23)
    wire(cell, MET1, vref_x, vref_y, replica["d"][-1][0], vref_y, 0.3)

    # replica current and Mp_sg: five 1/2 units in series, feed on the left,
    # sg on the right and vdd between the last two
    p_y = 5.2
    chain = series(cell, "p", 1.0, 2.0, 5, 1.0, p_y, gate="bottom")
    rect(cell, NWELL, 0, p_y - 0.6, width, p_y + 2.2)
    gate_y = chain[0]["g"][1]
    wire(cell, MET1, chain[0]["g"][0], gate_y, chain[-1]["g"][0], gate_y, 0.29)
    wire(cell, MET1, feed_x, block["s"][1], feed_x, chain[0]["s"][1], 0.23)
    vdd_bottom = p_y + 1.0 + 0.565
    vdd_x, vdd_mid = chain[-1]["s"]
    wire(cell, MET1, vdd_x, vdd_mid, vdd_x, vdd_bottom + RAIL / 2, 0.23)
    rails(cell, width, RAIL, vdd_bottom, vdd_bottom + RAIL)

    # CSG beside the chain, top plate on sg
    sg_x, sg_y = chain[-1]["d"]
    csg, _ = mim(cell, 14.4, p_y - 0.2, 2.0, 2.0)
    via_stack(cell, sg_x, sg_y, 1, 4)
    wire(cell, MET4, sg_x, sg_y, csg[0], sg_y, 0.6)

    # CREF above the rails, top plate on vref
    cref_y = vdd_bottom + RAIL + 1.3
    cref, cref_landing = mim(cell, 1.0, cref_y, 16.0, 16.0)
    stack_x = 4.6
    via_stack(cell, stack_x, vref_y, 1, 4)
    wire(cell, MET4, stack_x, vref_y, stack_x, cref[1], 0.6)

    # both bottom plates down to the vss rail in met3, CSG's overlapping the drop
    drop_x = cref_landing[0]
    rect(cell, MET3, drop_x - 0.3, 0.1, drop_x + 0.3, cref_y)
    via_stack(cell, drop_x, 0.35, 1, 3)

    # ports
    pin(cell, MET1, "vbp", chain[1]["g"][0] - 0.4, gate_y - 0.145, chain[1]["g"][0] + 0.4, gate_y + 0.145)
    pin(cell, MET1, "vref", 6.0, vref_y - 0.15, 6.6, vref_y + 0.15)
    pin(cell, MET1, "sg", sg_x - 0.115, sg_y - 0.3, sg_x + 0.115, sg_y + 0.3)
    rect(cell, BOUNDARY, 0, 0, width, cref_y + 16.0 + 0.5)
    return cell


# ---------------------------------------------------------------------------
# Up channel: detector, latch and output, one cell placed three times
# ---------------------------------------------------------------------------

def up_channel():
    """Up channel: long nfets at the bottom, pfets and R_fb in the well above.

    Node a has no capacitor of its own, so its wiring is kept to one short
    cluster: the cascode sits under Mp1B's drain, Mp2 and Mp3 beside it, and
    R_fb's free ends just above them.
    """
    cell = gdstk.Cell("havel_up_channel")
    width = 18.9
    spine_x = 18.3
    q_x = 17.8

    # long nfets in three rows, their gates on vdd through a spine on the right
    row_y = (1.2, 2.6, 4.0)
    mn3 = mos(cell, "n", 0.42, 15.0, 1.2, row_y[0], gate="top")
    mn3c = mos(cell, "n", 0.42, 0.15, 1.2 + SD_WIDTH + 15.0, row_y[0], gate="top")
    mn2b = mos(cell, "n", 0.42, 15.0, 1.2 + SD_WIDTH + 0.15, row_y[1], gate="top")
    mn2c = mos(cell, "n", 0.42, 0.15, 1.2, row_y[2], gate="top")
    mn2a = mos(cell, "n", 0.42, 15.0, 1.2 + SD_WIDTH + 0.15, row_y[2], gate="top")
    for long, short in ((mn3, mn3c), (mn2a, mn2c)):
        gy = long["g"][1]
        rect(cell, POLY, min(long["g"][0], short["g"][0]) + 0.1, gy - 0.165,
             max(long["g"][0], short["g"][0]) - 0.1, gy - 0.165 + 0.33)
    for first in (mn3, mn2b, mn2c):
        wire(cell, MET1, first["g"][0], first["g"][1], spine_x, first["g"][1], 0.29)
    for x, y in (mn3c["s"], mn2a["s"]):
        rect(cell, MET1, x - 0.115, y - 0.21, x + 0.115, y + 0.21)

    # vss: a strap up the left edge
    strap_x = 0.75
    wire(cell, MET1, mn3["s"][0], mn3["s"][1], mn3["s"][0], RAIL / 2, 0.23)
    wire(cell, MET1, strap_x, mn2b["s"][1], mn2b["s"][0], mn2b["s"][1], 0.23)

    # n2 between the rows, q out to the right
    for device in (mn2b, mn2a):
        via_stack(cell, *device["d"], 1, 2)
    wire(cell, MET2, mn2b["d"][0], mn2b["d"][1], mn2a["d"][0], mn2a["d"][1], 0.2)
    qx, qy = mn3c["d"]
    wire(cell, MET1, qx, qy, q_x, qy, 0.23)
    via_stack(cell, q_x, qy, 1, 2)

    # pfets in the well, gates on top: switch, Mp2, Mp3, then Mp1B and Mp1A
    p_y = 9.0
    msw = mos(cell, "p", 0.42, 0.5, 1.0, p_y, gate="top", implant=False)
    mp2 = mos(cell, "p", 0.5, 0.5, 2.6, p_y, gate="top", implant=False)
    mp3 = mos(cell, "p", 0.42, 0.5, 4.2, p_y, gate="top", implant=False)
    mp1 = [mos(cell, "p", 1.0, 2.0, 5.9 + index * (SD_WIDTH + 2.0), p_y, gate="top", implant=False)
           for index in range(2)]
    rect(cell, PSDM, 1.0 - IMPLANT, p_y - IMPLANT, mp1[1]["box"][2] + IMPLANT, p_y + 1.0 + IMPLANT)
    a_x = mp1[0]["s"][0]
    wire(cell, MET1, mp1[0]["g"][0], mp1[0]["g"][1], mp1[1]["g"][0], mp1[1]["g"][1], 0.29)

    # detector and cascode below, the cascode's drain under Mp1B's
    d_y = 5.9
    mc = mos(cell, "n", 1.0, 0.15, a_x - SD_WIDTH - 0.15 - SD_WIDTH / 2, d_y, gate="bottom", implant=False)
    md = mos(cell, "n", 2.0, 0.18, mc["box"][0] - 0.5 - 2 * SD_WIDTH - 0.18, d_y, gate="bottom", implant=False)
    rect(cell, NSDM, md["box"][0] - IMPLANT, d_y - IMPLANT, mc["box"][2] + IMPLANT, d_y + 2.0 + IMPLANT)
    wire(cell, MET1, md["d"][0], d_y + 0.5, mc["s"][0], d_y + 0.5, 0.23)
    wire(cell, MET1, strap_x, d_y + 1.0, md["s"][0], d_y + 1.0, 0.23)
    wire(cell, MET1, strap_x, RAIL / 2, strap_x, d_y + 1.0, 0.3)

    # R_fb: six 8 um segments across the well, both free ends on the left
    r_x, r_y = 6.0, 11.6
    heads = [res_row(cell, r_x, r_y + index * RES_PITCH, 8.0) for index in range(6)]
    for index in range(5):
        end = 1 if index % 2 == 0 else 0
        (xa, ya), (_, yb) = heads[index][end], heads[index + 1][end]
        rect(cell, MET1, xa - 1.0, ya - 0.125, xa + 1.0, yb + 0.125)

    # node a: cascode drain straight up into Mp1B's, then a short met2 bar
    # over the gates of Mp2 and Mp3 to R_fb's lowest segment
    a_y = 10.9
    wire(cell, MET1, a_x, d_y + 0.5, a_x, mp1[0]["s"][1], 0.23)
    a_head = (heads[0][0][0] + 0.6, heads[0][0][1])
    for x, y in (mp2["g"], mp3["g"], a_head, (a_x, p_y + 0.8)):
        via_stack(cell, x, y, 1, 2)
        wire(cell, MET2, x, y, x, a_y, 0.2)
    wire(cell, MET2, mp2["g"][0], a_y, a_x, a_y, 0.26)

    # x: cascode drain up the left edge, into Mp2's drain and the switch gate
    xx, xy = mn2c["s"]
    x2x, x2y = mp2["s"]
    turn_y = p_y - 0.45
    via_stack(cell, xx, xy, 1, 2)
    wire(cell, MET2, xx, xy, xx, turn_y, 0.2)
    wire(cell, MET2, xx, turn_y, x2x, turn_y, 0.2)
    wire(cell, MET2, x2x, turn_y, x2x, x2y, 0.2)
    via_stack(cell, x2x, x2y, 1, 2)
    gx, gy = msw["g"]
    wire(cell, MET1, x2x, x2y, x2x, gy, 0.23)
    wire(cell, MET1, gx, gy, x2x, gy, 0.23)

    # f: switch drain up to R_fb's top segment
    fx, fy = msw["d"]
    f_head = (heads[-1][0][0] - 0.6, heads[-1][0][1])
    via_stack(cell, fx, fy, 1, 2)
    wire(cell, MET2, fx, fy, fx, f_head[1], 0.2)
    wire(cell, MET2, fx, f_head[1], f_head[0], f_head[1], 0.2)
    via_stack(cell, *f_head, 1, 2)

    # vdd: Mp3's source joins Mp2's beside the resistor heads
    vdd_bottom = r_y + 5 * RES_PITCH + 1.1
    wire(cell, MET1, mp2["d"][0], mp3["s"][1], mp3["s"][0], mp3["s"][1], 0.23)
    for x, y in (msw["s"], mp2["d"], mp1[1]["d"]):
        wire(cell, MET1, x, y, x, vdd_bottom + RAIL / 2, 0.23)
    rails(cell, width, RAIL, vdd_bottom, vdd_bottom + RAIL)
    top = vdd_bottom + RAIL + 0.2
    rect(cell, NWELL, 0, p_y - 0.6, width, top)
    wire(cell, MET1, spine_x, mn3["g"][1], spine_x, vdd_bottom + RAIL / 2, 0.3)

    # q: Mp3's drain across below the pfets, and down the right edge
    q3x, q3y = mp3["d"]
    q_y = p_y - 0.45
    via_stack(cell, q3x, q3y, 1, 2)
    wire(cell, MET2, q3x, q3y, q3x, q_y, 0.2)
    wire(cell, MET2, q3x, q_y, q_x, q_y, 0.2)
    wire(cell, MET2, q_x, 0.0, q_x, q_y, 0.2)

    # CQ over the long nfets, top plate on q, bottom plate down to vss in met3
    plate, landing = mim(cell, 11.0, 1.0, 4.5, 4.5)
    rect(cell, MET3, landing[0] - 0.3, 0.1, landing[0] + 0.3, landing[1])
    via_stack(cell, landing[0], 0.35, 1, 3)
    stack_y = 6.6
    via_stack(cell, q_x, stack_y, 2, 4)
    wire(cell, MET4, q_x, stack_y, plate[0], stack_y, 0.6)
    wire(cell, MET4, plate[0], stack_y, plate[0], plate[1], 0.6)

    # u: detector gate, down to the bottom edge on met2
    ux, uy = md["g"]
    via_stack(cell, ux, uy, 1, 2)
    wire(cell, MET2, ux, 0.0, ux, uy, 0.2)

    # ports
    pin(cell, MET2, "u", ux - 0.1, 0.0, ux + 0.1, 0.6)
    pin(cell, MET2, "q", q_x - 0.1, 0.0, q_x + 0.1, 0.6)
    sx, sy = mc["g"]
    pin(cell, MET1, "sg", sx - 0.115, sy - 0.145, sx + 0.7, sy + 0.145)
    vx, vy = mp1[1]["g"]
    pin(cell, MET1, "vbp", vx - 0.4, vy - 0.145, vx + 0.4, vy + 0.145)
    rect(cell, BOUNDARY, 0, 0, width, top)
    return cell


# ---------------------------------------------------------------------------
# Dn bias: vg replica of 24 fingers of four detector widths, and its feed
# ---------------------------------------------------------------------------

def dn_bias():
    """Dn bias: replica of 24 fingers of 32/0.15, the series nfet and the feed.

    Each finger is four detector widths at the detector's length and in its
    orientation. Fingers of the detector's own 8 um made 96 devices, which
    took a third of each bench's simulation time.
    """
    cell = gdstk.Cell("havel_dn_bias")
    width = 14.0

    # replica, gate on its drains, a substrate tap column on each side
    rep_x, rep_y, rep_w = 1.5, 1.2, 32.0
    replica, vg_y = replica_fingers(cell, 24, rep_w, 0.15, rep_x, rep_y)
    for left in (0.25, replica["box"][2] + 0.45):
        strip = tap_column(cell, "p", left, rep_y, rep_y + rep_w)
        tap_area(cell, "p", left, 0.035 + TAP_HEIGHT, left + TAP_HEIGHT, rep_y)
        wire(cell, MET1, strip, rep_y + 1.0, strip, RAIL / 2, 0.23)

    # series nfet, gate on vdd
    n_y = vg_y + 1.1
    series_n = mos(cell, "n", 0.42, 0.15, 1.2, n_y, gate="top")
    vx, vy = series_n["s"]
    wire(cell, MET1, vx, vy, vx, vg_y, 0.23)
    wire(cell, MET1, vx, vg_y, replica["d"][-1][0], vg_y, 0.3)

    # feed: four 1/2 units in series, f on the left and vdd on the right
    chain = series(cell, "p", 1.0, 2.0, 4, 3.0, n_y, gate="bottom")
    fx, fy = series_n["d"]
    wire(cell, MET1, fx, fy, chain[0]["s"][0], fy, 0.23)
    gate_y = chain[0]["g"][1]
    wire(cell, MET1, chain[0]["g"][0], gate_y, chain[-1]["g"][0], gate_y, 0.29)

    # rails, well over the chain and the vdd tap
    vdd_bottom = n_y + 1.0 + 0.565
    rails(cell, width, RAIL, vdd_bottom, vdd_bottom + RAIL)
    top = vdd_bottom + RAIL + 0.2
    rect(cell, NWELL, 2.5, n_y - 0.7, width, top)
    rect(cell, NWELL, 0, vdd_bottom - 0.25, 2.5, top)
    dx, dy = chain[-1]["d"]
    wire(cell, MET1, dx, dy, dx, vdd_bottom + RAIL / 2, 0.23)
    gx, gy = series_n["g"]
    wire(cell, MET1, gx, gy, gx, vdd_bottom + RAIL / 2, 0.23)

    # ports
    pin(cell, MET1, "vbp", chain[1]["g"][0] - 0.4, gate_y - 0.145, chain[1]["g"][0] + 0.4, gate_y + 0.145)
    pin(cell, MET1, "vg", 6.0, vg_y - 0.15, 7.0, vg_y + 0.15)
    rect(cell, BOUNDARY, 0, 0, width, top)
    return cell


# ---------------------------------------------------------------------------
# Capacitive attenuators
# ---------------------------------------------------------------------------

UNIT       = 2.0              # side of the unit MIM square
UNIT_PITCH = UNIT + 0.84      # capm spacing on one bottom plate
PLATE_GAP  = 1.6              # capm to capm across two bottom plates (unrelated met3 at 1.34)
CAPM_LOW   = 1.2              # lowest capm edge, clear of the vss rail's vias
RES_LOW    = 4.0              # lowest resistor body edge
BUS_Y      = 1.0              # met2 bus of the resistors' rest level


def mim_units(cell, x, y, count, columns, fill="up"):
    """count unit MIMs in rows of columns on one met3 bottom plate.

    Rows start with the row whose capm edge lies at y and grow upward
    (fill "up") or downward (fill "down"), so a partial row is the one
    farthest from y. Each unit is one mim() with its via3 cuts and met4 plate;
    the caller joins the met4 plates. Returns the plate's bounds and, for
    each column, the centres of its lowest and highest unit.
    """
    rows = -(-count // columns)
    low = y if fill == "up" else y - (rows - 1) * UNIT_PITCH
    ends = {}
    for index in range(count):
        row, column = divmod(index, columns)
        unit_y = low + row * UNIT_PITCH if fill == "up" else y - row * UNIT_PITCH
        unit_x = x + column * UNIT_PITCH
        mim(cell, unit_x, unit_y, UNIT, UNIT)
        centre = unit_y + UNIT / 2
        lowest, highest = ends.get(column, (centre, centre))
        ends[column] = (min(lowest, centre), max(highest, centre))
    right = x + (min(count, columns) - 1) * UNIT_PITCH + UNIT
    plate = (x - 0.14, low - 0.14, right + 1.4, low + (rows - 1) * UNIT_PITCH + UNIT + 0.14)
    rect(cell, MET3, *plate)
    return plate, {x + column * UNIT_PITCH + UNIT / 2: span for column, span in ends.items()}


def attenuator_height(upper, lower, columns, res_length):
    """Top of a node's capacitor column and of its resistor bank."""
    rows = -(-upper // columns) + -(-lower // columns)
    caps = CAPM_LOW + (rows - 2) * UNIT_PITCH + 2 * UNIT + PLATE_GAP + 0.14
    bank = RES_LOW + res_length + RES_HEAD + 2.2 + 0.25
    return max(caps, bank)


def attenuator(cell, x, top, node, upper, lower, columns, segments, res_length, rest):
    """One CR node: a resistor bank, a met4 lane, and its two unit arrays.

    The resistor runs from the node (first segment, at the bank's right, top
    head) through segments joined bottom and top in turn to its rest end,
    the last segment's bottom head; segments must be odd. rest "vss" drops in
    met1 to the rail, any other rest in met2 to the bus. The array to vdd
    sits above the one to vss, and both bottom plates run out to their rail.
    Returns the tile's right edge and the rest end's x.
    """
    if segments % 2 == 0:
        raise ValueError("the rest end needs an odd number of segments")

    # resistor bank, first segment on the right
    bank_left = x + 1.0
    bank_right = bank_left + (segments - 1) * RES_PITCH
    heads = [res_segment(cell, bank_right - index * RES_PITCH, RES_LOW, res_length)
             for index in range(segments)]
    for index in range(segments - 1):
        end = 0 if index % 2 == 0 else 1
        (xa, ya), (xb, _) = heads[index][end], heads[index + 1][end]
        rect(cell, MET1, xb - 0.125, ya - 1.0, xa + 0.125, ya + 1.0)

    # rest end
    rest_x, rest_y = heads[-1][0]
    if rest == "vss":
        wire(cell, MET1, rest_x, rest_y, rest_x, RAIL / 2, 0.25)
    else:
        via_stack(cell, rest_x, rest_y, 1, 2)
        wire(cell, MET2, rest_x, rest_y, rest_x, BUS_Y, 0.26)

    # unit arrays, vss below vdd
    lane = bank_right + 2.0
    cap_x = lane + 2.0
    rows_lower = -(-lower // columns)
    lower_top = CAPM_LOW + (rows_lower - 1) * UNIT_PITCH
    upper_low = lower_top + UNIT + PLATE_GAP
    plate_lower, ends_lower = mim_units(cell, cap_x, lower_top, lower, columns, fill="down")
    plate_upper, ends_upper = mim_units(cell, cap_x, upper_low, upper, columns, fill="up")
    rect(cell, MET3, plate_lower[0], 0, plate_lower[2], plate_lower[3])
    rect(cell, MET3, plate_upper[0], plate_upper[1], plate_upper[2], top)
    right = max(plate_lower[2], plate_upper[2])
    stack_x = plate_lower[0] + 0.5
    while stack_x < plate_lower[2] - 0.4:
        via_stack(cell, stack_x, 0.26, 1, 3)
        stack_x += 2.0

    # top plates on met4: a strip down each column, a bar in the plate gap
    bar_y = upper_low - PLATE_GAP / 2
    for column_x in set(ends_lower) | set(ends_upper):
        spans = [ends[column_x] for ends in (ends_lower, ends_upper) if column_x in ends]
        low = min(span[0] for span in spans)
        high = max(span[1] for span in spans)
        wire(cell, MET4, column_x, min(low, bar_y), column_x, max(high, bar_y), 0.4)
    wire(cell, MET4, lane, bar_y, max(ends_lower | ends_upper), bar_y, 0.4)

    # node: first head up to met4, over to the lane
    head_x, head_y = heads[0][1]
    stack_y = head_y + 2.2
    wire(cell, MET1, head_x, head_y, head_x, stack_y, 0.25)
    via_stack(cell, head_x, stack_y, 1, 4)
    wire(cell, MET4, head_x, stack_y, lane, stack_y, 0.4)
    wire(cell, MET4, lane, stack_y, lane, bar_y, 0.4)
    pin(cell, MET4, node, lane - 0.2, bar_y - 0.2, lane + 0.2, bar_y + 0.2)
    return right, rest_x


def attenuator_block(name, nodes, rest_name=None):
    """A block of attenuator tiles side by side on a vss rail and a vdd bar.

    nodes holds (node, upper, lower, columns, segments, res_length, rest).
    """
    cell = gdstk.Cell(name)
    top = max(attenuator_height(upper, lower, columns, res_length)
              for _, upper, lower, columns, _, res_length, _ in nodes) + 1.5
    x = 0.0
    bus = []
    for node, upper, lower, columns, segments, res_length, rest in nodes:
        x, rest_x = attenuator(cell, x, top, node, upper, lower, columns, segments, res_length, rest)
        if rest != "vss":
            bus.append(rest_x)
        x += 1.5
    width = x

    # rails: substrate tap under met1 vss, met3 vdd along the top
    rect(cell, MET1, 0, 0, width, RAIL)
    tap(cell, "p", 0.3, width - 0.3, 0.035)
    rect(cell, MET3, 0, top - 1.0, width, top)
    pin(cell, MET1, "vss", 0, 0, width, RAIL)
    pin(cell, MET3, "vdd", 0, top - 1.0, width, top)
    if bus:
        left, right = min(bus) - 0.13, max(bus) + 0.13
        rect(cell, MET2, left, BUS_Y - 0.15, right, BUS_Y + 0.15)
        pin(cell, MET2, rest_name, left, BUS_Y - 0.15, left + 0.6, BUS_Y + 0.15)
    rect(cell, BOUNDARY, 0, 0, width, top)
    return cell


def up_divider():
    """Up divider: u0 to u2, each on vref through 700 um of res_high_po."""
    return attenuator_block("havel_up_divider", [
        ("u0", 20, 1, 4, 35, 20.0, "vref"),
        ("u1", 13, 6, 4, 35, 20.0, "vref"),
        ("u2", 9, 10, 4, 35, 20.0, "vref"),
    ], "vref")


def dn_att0():
    """dn0 attenuator: d0 on vss through 1000 um of res_high_po."""
    return attenuator_block("havel_dn_att0", [
        ("d0", 47, 5, 4, 25, 40.0, "vss"),
    ])


def dn_att1():
    """dn1 attenuators: d1 on vss and g1 on vg, 540 um each."""
    return attenuator_block("havel_dn_att1", [
        ("d1", 34, 18, 6, 27, 20.0, "vss"),
        ("g1", 10, 41, 6, 27, 20.0, "vg"),
    ], "vg")


def dn_att2():
    """dn2 attenuators: d2 on vss and g2 on vg, 320 um each."""
    return attenuator_block("havel_dn_att2", [
        ("d2", 42, 5, 7, 25, 12.8, "vss"),
        ("g2", 33, 17, 7, 25, 12.8, "vg"),
    ], "vg")


BLOCKS = {
    "havel_timer": timer,
    "havel_clamp_driver": clamp_driver,
    "havel_input_inv": input_inv,
    "havel_latch": latch,
    "havel_buffer": buffer,
    "havel_dn_latch": dn_latch,
    "havel_up_bias": up_bias,
    "havel_up_channel": up_channel,
    "havel_dn_bias": dn_bias,
    "havel_up_divider": up_divider,
    "havel_dn_att0": dn_att0,
    "havel_dn_att1": dn_att1,
    "havel_dn_att2": dn_att2,
}


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: havel_layout.py OUTDIR [CELL ...]")
    out = pathlib.Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    names = argv[2:] or list(BLOCKS)
    for name in names:
        if name not in BLOCKS:
            sys.exit(f"havel_layout.py: no block named {name}")
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(BLOCKS[name]())
        library.write_gds(out / f"{name}.gds")
        print(f"wrote {out / name}.gds")


if __name__ == "__main__":
    main(sys.argv)
