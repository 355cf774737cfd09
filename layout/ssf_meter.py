# ssf_meter layout: two mirrored super-source followers, offset diodes and difference pair in two n-wells,
# the NB unit row, the start-up pull-down of G1, the bias input (XMcg in line with its replica XMrep)
# and the bias-ready detector; ten MIM capacitors, seven in two columns beside the devices and three
# over the VIN well.
# Writes $out/ssf_meter.gds (out defaults to build/gds) and doc/plots/layout_ssf_meter.png.
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ssf_meter.py -rd out=build/gds
import os
import pya

# drawing primitives
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from core import *  # noqa: E402,F401,F403

OUT = globals().get("out", "build/gds")
ly, top = new_layout("ssf_meter")
LAYERS.update({"Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2), "Via3": (49, 0), "Metal4": (50, 0),
               "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0)})

# Side 1 (INP, O1, G1) is drawn at x < 0 and side 2 at its mirror image; s = 1 or -1 picks the side.
# Metal2 runs vertical and Metal3 horizontal, except short stubs.


def m1(x1, y1, x2, y2, s=1):
    rect(top, "Metal1", s * x1, y1, s * x2, y2)


def m2v(x, y1, y2, s=1):
    """Metal2 vertical, 0.2 um wide, centred on x."""
    rect(top, "Metal2", s * x - 0.1, y1, s * x + 0.1, y2)


def m3h(y, x1, x2, s=1):
    """Metal3 horizontal, 0.3 um high, centred on y, reaching 0.15 past both ends."""
    rect(top, "Metal3", s * x1, y - 0.15, s * x2, y + 0.15)
    rect(top, "Metal3", s * x1 - 0.15, y - 0.15, s * x1 + 0.15, y + 0.15)
    rect(top, "Metal3", s * x2 - 0.15, y - 0.15, s * x2 + 0.15, y + 0.15)


def m2fill(x, y1, y2, s=1):
    """Metal2 0.4 um wide between two via pads on one line: the bare line between them left notches (M2.b)."""
    rect(top, "Metal2", s * x - 0.2, y1, s * x + 0.2, y2)


def poly(x1, y1, x2, y2, s=1):
    rect(top, "GatPoly", s * x1, y1, s * x2, y2)


def pad(x, y, s=1):
    """Metal1 0.29 x 0.32 around a stacked contact and via: their own pads fall short of M1.d."""
    m1(x - 0.145, y - 0.16, x + 0.145, y + 0.16, s)


def v1(x, y, s=1):
    via1(top, s * x, y)


def v2(x, y, s=1):
    """Via2 with 0.4 um Metal2 and Metal3 pads (M2.d, M3.d)."""
    x = s * x
    rect(top, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(top, "Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(top, "Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def v3(x, y):
    rect(top, "Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(top, "Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(top, "Metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def v4(x, y):
    rect(top, "Via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(top, "Metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(top, "Metal5", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def contact_via(x, y, s=1):
    """Poly contact with Via1 on it."""
    poly_contact(top, s * x, y)
    pad(x, y, s)
    v1(x, y, s)


def dev(name, w, l, x, y, ng=1):
    """One SG13_dev MOS PCell, Activ lower left at (x, y)."""
    pcell(top, name, {"w": "%gu" % w, "l": "%gu" % l, "ng": "%d" % ng}, x, y)


def dev_r90(name, w, l, xc, y):
    """One-finger MOS PCell turned by 90 degrees: Activ x = xc -+ w/2, y = y .. y + l + 0.68.
    Its source/drain strips are Metal1 across the Activ at y + 0.07 .. 0.23 and y + l + 0.45 .. 0.61."""
    sub = ly.create_cell(name, "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l, "ng": "1"})
    top.insert(pya.CellInstArray(sub.cell_index(), pya.Trans(1, False, um(xc + w / 2), um(y))))


def col(x0, k, l):
    """Centre of source/drain column k of an unturned PCell at x0 with gate length l."""
    return x0 + 0.15 + k * (l + 0.38)


def gate(x0, k, l):
    """Centre of gate finger k."""
    return x0 + 0.34 + k * (l + 0.38) + l / 2


def colm1(x0, k, l, y1, y2, s=1):
    """Metal1 along column k from y1 to y2."""
    c = col(x0, k, l)
    m1(c - 0.08, y1, c + 0.08, y2, s)


def gate_contact(xg, y_edge, yc, s=1):
    """Poly from a gate's Activ edge y_edge to a contact at (xg, yc)."""
    poly(xg - 0.15, min(y_edge, yc - 0.15), xg + 0.15, max(y_edge, yc + 0.15), s)
    poly_contact(top, s * xg, yc)


def cap(w, x, y):
    """cmim of w x w with its MIM lower left at (x, y); Metal5 reaches 0.6 past the MIM. Returns the
    PCell's TopMetal1 plate (x1, y1, x2, y2): its inset into the MIM depends on w."""
    sub = ly.create_cell("cmim", "SG13_dev", {"w": "%gu" % w, "l": "%gu" % w})
    top.insert(pya.CellInstArray(sub.cell_index(), pya.Trans(pya.Vector(um(x), um(y)))))
    b = sub.dbbox_per_layer(ly.layer(*LAYERS["TopMetal1"])).moved(x, y)
    return b.left, b.bottom, b.right, b.top


def cap_top(xi, yi, x_plate=None, y_plate=None):
    """Top plate to Metal3 at (xi, yi): a TopMetal1 lead (1.64 wide) that ends on the plate's edge
    x_plate (lead along x) or y_plate (along y), a Metal5 island with TopVia1, then Via4 and Via3 down.
    The lead must end on the edge and meet it along its whole width: a lead past the edge, or one
    reaching beyond the plate's corner, left TopMetal1 narrower than 1.64 um (TM1.a)."""
    if x_plate is not None:
        rect(top, "TopMetal1", min(xi - 0.63, x_plate), yi - 0.82, max(xi + 0.63, x_plate), yi + 0.82)
    else:
        rect(top, "TopMetal1", xi - 0.82, min(yi - 0.63, y_plate), xi + 0.82, max(yi + 0.63, y_plate))
    rect(top, "TopVia1", xi - 0.21, yi - 0.21, xi + 0.21, yi + 0.21)
    rect(top, "Metal5", xi - 0.31, yi - 0.31, xi + 0.31, yi + 0.31)
    v4(xi, yi)
    v3(xi, yi)


def cap_bottom(x, y, down_to_m1=False):
    """Bottom plate (Metal5 margin at (x, y)) down to Metal3, or to Metal1."""
    v4(x, y)
    v3(x, y)
    if down_to_m1:
        v2(x, y)
        v1(x, y)


# --- block outline -----------------------------------------------------------------------------
XCL, XCR = -22.0, 26.4            # the cap columns' Metal5 edges, the block's edges
XAL, XAR = -12.8, 11.2            # the cap columns' inner edges

# --- substrate rail (VSS) across the block, under the caps too --------------------------------
pcell(top, "ptap1", {"w": "%.2fu" % (XCR - XCL - 1.2), "l": "0.6u"}, XCL + 0.6, 0.0)
rect(top, "Metal1", XCL + 0.6, 0.0, XCR - 0.6, 0.6)

# --- NB row: nine hv NMOS units w=1u l=4u turned on end, 1.6 um apart --------------------------
# D | Mso1 Ms1 Mpd Mnp Mref Ms2 Mso2 | D; drains at the top, sources (VSS) at the bottom.
YN = 1.3
YN_TOP = YN + 4.68
NB_ROW = [(-4.8, "O1"), (-3.2, "G1"), (-1.6, "NB"), (0.0, "GB"), (1.6, "IB"), (3.2, "G2"), (4.8, "O2")]
for xc in [-6.4, 6.4] + [x for x, _ in NB_ROW]:
    dev_r90("nmosHV", 1.0, 4.0, xc, YN)
poly(-5.48, YN + 0.34, 5.48, YN + 4.34)                  # one NB gate over the seven units
m1(-7.25, 0.0, 7.25, YN + 0.23)                          # sources to the rail
Y_NBV = YN_TOP + 0.42                                     # drain vias
for xc, _ in NB_ROW:
    m1(xc - 0.13, YN + 4.45, xc + 0.13, Y_NBV + 0.145)
    v1(xc, Y_NBV)
# Mpd: NB gate contact in the gap beside it, on its drain
poly_contact(top, -0.8, YN + 2.34)
m1(-0.88, YN + 2.21, -0.72, YN + 4.61)
m1(-1.1, YN + 4.45, -0.72, YN + 4.61)
for s in (1, -1):
    # dummies: gate, source and drain on VSS by a strap at the outer side, up to the Mi row's dummy
    poly_contact(top, s * -7.12, YN + 2.34)
    m1(-7.25, 0.0, -6.99, 8.0, s)
    m1(-7.25, YN + 4.45, -6.9, YN + 4.61, s)
rect(top, "ThickGateOx", -12.0, 1.0, 10.2, 11.1)

# --- Mi row: XMi1 | XMi2, hv NMOS w=10u l=1u ng=4, a w=2.5u dummy at each end -------------------
# Columns from the outside in: O DI O DI O. O comb below, gate bar (INP, INN) below that, DI comb above.
YI = 8.0
X_MI = -6.42                      # Mi1's Activ left edge; Mi2 mirrored
X_MID = -8.52                     # dummy
for s in (1, -1):
    dev("nmosHV", 10.0, 1.0, X_MI if s > 0 else -X_MI - 5.82, YI, ng=4)
    dev("nmosHV", 2.5, 1.0, X_MID if s > 0 else -X_MID - 1.68, YI)
    for k in (0, 2, 4):                                          # O comb
        colm1(X_MI, k, 1.0, YI - 0.54, YI, s)
    m1(col(X_MI, 0, 1.0) - 0.08, YI - 0.54, col(X_MI, 4, 1.0) + 0.08, YI - 0.24, s)
    for k in (1, 3):                                             # DI comb, out to the via at x = -1.6
        colm1(X_MI, k, 1.0, YI + 2.5, YI + 3.04, s)
    m1(col(X_MI, 1, 1.0) - 0.08, YI + 2.74, -1.455, YI + 3.04, s)
    v1(-1.6, YI + 2.89, s)
    for k in range(4):                                           # gate bar
        gate_contact(gate(X_MI, k, 1.0), YI - 0.18, YI - 0.9, s)
    m1(-5.75, YI - 1.04, gate(X_MI, 3, 1.0) + 0.15, YI - 0.76, s)
    v1(-5.6, YI - 0.9, s)
    # O: the Mso drain on Metal2 to the comb
    m2v(-4.8, Y_NBV, YI - 0.39, s)
    v1(-4.8, YI - 0.39, s)
    # dummy: gate contact below, both columns and the gate to the strap
    gate_contact(gate(X_MID, 0, 1.0), YI - 0.18, YI - 0.3, s)
    colm1(X_MID, 0, 1.0, YI - 0.43, YI, s)
    m1(-7.25, YI - 0.43, -6.91, YI + 0.3, s)
    m1(col(X_MID, 0, 1.0) - 0.08, YI - 0.43, -6.99, YI - 0.17, s)

# --- O wells: lv PMOS w=0.3u l=6u stacked D, Md_a, Ma, Md_b, D in an n-well on O, ntap rails -----
# Md_a and Md_b are the two fingers of Md. Inner column (beside the axis): O; outer column: drains.
X_O = -7.93                                   # Activ left edge (side 1)
Y_OW = 11.3                                   # n-well bottom
Y_OT0, Y_OT1 = 11.54, 18.56                   # ntap rails
Y_D0, Y_MDA, Y_MA, Y_MDB, Y_D1 = 13.2, 14.3, 15.4, 16.5, 17.6
X_MDG, X_MAG, X_DG = -2.3, -7.1, -4.0         # gate contacts: Md (G of the other side), Ma, dummies
for s in (1, -1):
    x0 = X_O if s > 0 else -X_O - 6.68
    for y in (Y_D0, Y_MDA, Y_MA, Y_MDB, Y_D1):
        dev("pmos", 0.3, 6.0, x0, y)
    for y in (Y_OT0, Y_OT1):
        pcell(top, "ntap1", {"w": "6.68u", "l": "1u"}, x0, y)
        m1(X_O, y + 0.03, X_O + 6.68, y + 0.97, s)
    rect(top, "NWell", s * (X_O - 0.31), Y_OW, s * -0.94, Y_OT1 + 1.24)
    rect(top, "pSD", s * (X_O - 0.18), Y_D0 - 0.3, s * (X_O + 6.86), Y_D1 + 0.6)   # one pSD: pSD.b
    colm1(X_O, 1, 6.0, Y_OT0 + 0.5, Y_OT1 + 0.5, s)           # inner column: O
    colm1(X_O, 0, 6.0, Y_OT0 + 0.9, Y_D0, s)                  # dummies' outer columns to the rails
    colm1(X_O, 0, 6.0, Y_D1 + 0.3, Y_OT1 + 0.1, s)
    gate_contact(X_DG, Y_D0 - 0.18, Y_D0 - 0.3, s)            # dummies' gates to the rails
    m1(X_DG - 0.13, Y_OT0 + 0.9, X_DG + 0.13, Y_D0 - 0.3, s)
    gate_contact(X_DG, Y_D1 + 0.48, Y_D1 + 0.6, s)
    m1(X_DG - 0.13, Y_D1 + 0.6, X_DG + 0.13, Y_OT1 + 0.1, s)
    for y in (Y_MDA, Y_MDB):                                  # Md: gate contacts, drains (IOUT) to Metal2
        gate_contact(X_MDG, y - 0.18, y - 0.22, s)
        pad(X_MDG, y - 0.22, s)
        v1(X_MDG, y - 0.22, s)
        pad(col(X_O, 0, 6.0), y + 0.15, s)
        v1(col(X_O, 0, 6.0), y + 0.15, s)
    m2v(X_MDG, Y_MDA - 0.22, Y_MDB - 0.22, s)
    m2v(col(X_O, 0, 6.0), Y_MDA + 0.15, Y_MDB + 0.15, s)
    # Ma: diode, its drain column down and across to the gate contact
    gate_contact(X_MAG, Y_MA - 0.18, Y_MA - 0.22, s)
    colm1(X_O, 0, 6.0, Y_MA - 0.35, Y_MA, s)
    m1(col(X_O, 0, 6.0) - 0.08, Y_MA - 0.35, X_MAG + 0.13, Y_MA - 0.09, s)
    pad(X_MAG, Y_MA - 0.22, s)
    v1(X_MAG, Y_MA - 0.22, s)
    # O to the bottom rail (from the Mso drain, past the Mi row)
    m2v(-4.8, YI - 0.39, Y_OT0 + 0.5, s)
    v1(-4.8, Y_OT0 + 0.5, s)

# --- G1, G2, IOUT, INP, INN across the wells ---------------------------------------------------
Y_G1, Y_G2, Y_IO, Y_IN = 14.7, 15.7, 16.65, 17.6
X_G1M = -11.6                                 # G1 down to XMw1
m2v(-3.2, Y_NBV, Y_G1)                        # G1 from XMs1
m2fill(X_MAG, Y_G1, Y_MA - 0.22)              # G1 from XMa1
m3h(Y_G1, XAL - 0.3, -X_MDG)                  # also to XCg1's bottom plate
for x in (XAL - 0.3, X_G1M, X_MAG, -3.2, -X_MDG):
    v2(x, Y_G1)
m2v(3.2, Y_NBV, Y_G2)                         # G2 from XMs2
m2fill(-X_MAG, Y_MA - 0.22, Y_G2)             # G2 from XMa2
m3h(Y_G2, X_MDG, -X_MAG)
for x in (X_MDG, 3.2, -X_MAG):
    v2(x, Y_G2)
m3h(Y_IO, col(X_O, 0, 6.0), XAR - 1.0)        # IOUT, out to the right
for s in (1, -1):
    v2(col(X_O, 0, 6.0), Y_IO, s)
    m2v(-5.6, YI - 0.9, Y_IN, s)              # INP, INN up from the gate bars
    v2(-5.6, Y_IN, s)
m3h(Y_IN, -12.19, -5.6)                       # INP to its capacitors
m3h(Y_IN, 5.6, XAR - 1.0)                     # INN out to the right
pin(top, "Metal3", "IOUT", XAR - 1.5, Y_IO - 0.15, XAR - 1.0, Y_IO + 0.15)
pin(top, "Metal3", "INN", XAR - 1.5, Y_IN - 0.15, XAR - 1.0, Y_IN + 0.15)
pin(top, "Metal3", "INP", -11.6, Y_IN - 0.15, -11.1, Y_IN + 0.15)

# --- NB, IB: Metal3 from the NB row to XMbh (right), XMjs1 and XMp1 (left) -----------------------
Y_NBL, Y_NBR = Y_NBV, Y_NBV + 0.65
X_NBG = -10.66                                # XMjs1/XMp1 shared gate
v2(-1.6, Y_NBL)
m2v(-1.6, Y_NBL, Y_NBR)
v2(-1.6, Y_NBR)
m3h(Y_NBL, X_NBG, -1.6)
v2(1.6, Y_NBL)
X_BH = 8.0                                    # XMbh Activ left edge
X_IB = gate(X_BH, 0, 4.0)                     # IB: XMbh gate, up to XMcg's drain on Metal2
m3h(Y_NBL, 1.6, X_IB)                         # IB from XMref
m3h(Y_NBR, -1.6, col(X_BH, 0, 4.0))          # NB
pin(top, "Metal3", "NB", X_NBG - 0.15, Y_NBL - 0.15, X_NBG + 0.35, Y_NBL + 0.15)

# XMbh (VIN IB NB), hv NMOS w=4u l=4u beside the NB row, where the old unit sat, close to XMref's drain
# (IB) and NB: source NB left, drain VIN right, gate above
Y_BH = 1.45
dev("nmosHV", 4.0, 4.0, X_BH, Y_BH)
gate_contact(X_IB, Y_BH + 4.18, Y_BH + 4.45)
contact_via(X_IB, Y_BH + 4.45)
m2v(X_IB, Y_BH + 4.45, 23.6)
m2fill(X_IB, Y_BH + 4.45, Y_NBL)
v2(X_IB, Y_NBL)
X_BHS, X_BHD = col(X_BH, 0, 4.0), col(X_BH, 1, 4.0)
Y_NBK = 2.14                                  # NB on Metal2 from XMbh's source to XMk's gate
v1(X_BHS, Y_NBK)
m2v(X_BHS, Y_NBK, Y_NBR)
v2(X_BHS, Y_NBR)
v1(X_BHD, 3.45)                               # VIN up to the VIN well's bottom rail
m2v(X_BHD, 3.45, 22.72)
v1(X_BHD, 22.72)

# --- bias-ready detector under the right column: XMk, XMgst, XMkl in its own VIN well, XCk ------------
# The free ground under XCg2, next to XMbh's NB and VIN, keeps NBR a few um long on Metal1.
# XMk (NBR NB VSS) w=10u l=1u turned: NB gate contact at its left end, on XMbh's source; bottom strip VSS
# to the rail, top strip NBR. XMgst (GB NBR VSS) w=0.3u l=4u just above, its gate on that strip.
XC_K, Y_K = 18.6, 1.3
dev_r90("nmosHV", 10.0, 1.0, XC_K, Y_K)
X_KG = XC_K - 5.22
contact_via(X_KG, Y_NBK)
rect(top, "Metal2", X_BHS - 0.1, Y_NBK - 0.1, X_KG, Y_NBK + 0.1)
for x in (15.2, 18.6, 22.0):
    m1(x - 0.2, 0.3, x + 0.2, Y_K + 0.23)
X_GS, Y_GS = 14.0, 3.7
dev("nmosHV", 0.3, 4.0, X_GS, Y_GS)
gate_contact(gate(X_GS, 0, 4.0), Y_GS - 0.18, Y_GS - 0.45)
m1(gate(X_GS, 0, 4.0) - 0.13, Y_K + 1.5, gate(X_GS, 0, 4.0) + 0.13, Y_GS - 0.45)
pad(col(X_GS, 0, 4.0), Y_GS + 0.15)
v1(col(X_GS, 0, 4.0), Y_GS + 0.15)            # XMgst source: VSS on Metal2 down to XMk's bottom strip
m2v(col(X_GS, 0, 4.0), Y_K + 0.15, Y_GS + 0.15)
pad(col(X_GS, 0, 4.0), Y_K + 0.15)
v1(col(X_GS, 0, 4.0), Y_K + 0.15)
X_GB = col(X_GS, 1, 4.0)                      # GB on Metal2 from XMgst's drain up to the XMrep row
pad(X_GB, Y_GS + 0.15)
v1(X_GB, Y_GS + 0.15)
# XMkl (NBR VIN VIN VIN) w=2u l=0.5u in a small VIN well with its own tie, so NBR need not climb to the
# VIN well: drain NBR down to XMk's strip, source and gate on the tie
X_KL, Y_KL = 20.22, 4.4
dev("pmosHV", 2.0, 0.5, X_KL, Y_KL)
pcell(top, "ntap1", {"w": "1.5u", "l": "1u"}, X_KL, 7.0)
rect(top, "NWell", X_KL - 0.7, Y_KL - 0.7, X_KL + 2.2, 8.7)
colm1(X_KL, 0, 0.5, Y_K + 1.5, Y_KL)
gate_contact(gate(X_KL, 0, 0.5), Y_KL + 2.18, Y_KL + 2.3)
m1(gate(X_KL, 0, 0.5) - 0.13, Y_KL + 1.9, col(X_KL, 1, 0.5) + 0.08, 7.1)
Y_VK = 4.81                                   # VIN on Metal3: XMbh's drain, XMkl, XCk's top plate
v2(X_BHD, Y_VK)
pad(col(X_KL, 1, 0.5), Y_VK)
v1(col(X_KL, 1, 0.5), Y_VK)
v2(col(X_KL, 1, 0.5), Y_VK)
m3h(Y_VK, X_BHD, 23.7)
rect(top, "ThickGateOx", 7.7, 1.0, 24.0, 9.0)

# XMjs1 (J1 NB VSS) w=1u l=1u, XMp1 (X1 NB VSS) w=2u l=1u, one gate poly; XMw1 (G1 J1 X1) w=1u l=0.5u
X_MS = -11.5
Y_JS, Y_P1, Y_W1 = 1.45, 3.25, 6.05
dev("nmosHV", 1.0, 1.0, X_MS, Y_JS)
dev("nmosHV", 2.0, 1.0, X_MS, Y_P1)
X_W1 = col(X_MS, 1, 1.0) - 0.15 - 0.88        # XMw1's right column on XMp1's
dev("nmosHV", 1.0, 0.5, X_W1, Y_W1)
poly(X_MS + 0.34, Y_JS + 1.0, X_MS + 1.34, Y_P1)
contact_via(X_NBG, (Y_JS + 1.0 + Y_P1) / 2)
m2v(X_NBG, (Y_JS + 1.0 + Y_P1) / 2, Y_NBL)
v2(X_NBG, Y_NBL)
colm1(X_MS, 0, 1.0, 0.6, Y_P1 + 2.0)          # sources to the rail
colm1(X_MS, 1, 1.0, Y_P1 + 2.0, Y_W1)         # X1
X_J1 = col(X_MS, 1, 1.0)
pad(X_J1, Y_JS + 0.5)                         # J1: XMjs1 drain, up to XMq1
v1(X_J1, Y_JS + 0.5)
gate_contact(gate(X_W1, 0, 0.5), Y_W1 + 1.18, Y_W1 + 1.4)
m1(gate(X_W1, 0, 0.5) - 0.13, Y_W1 + 1.27, X_J1 + 0.145, Y_W1 + 1.53)
v1(X_J1, Y_W1 + 1.4)
m1(X_G1M - 0.145, Y_NBL - 0.145, col(X_W1, 0, 0.5) + 0.08, Y_NBL + 0.145)   # G1 to XMw1's drain
colm1(X_W1, 0, 0.5, Y_NBL - 0.145, Y_W1 + 1.0)
v1(X_G1M, Y_NBL)
m2v(X_G1M, Y_NBL, Y_G1)

# --- VIN well: ntap rail, Mo row, Mb row (turned units), ntap rail, XMku1 across the top ----------
Y_VW = 21.6                                   # n-well bottom
Y_VT0, Y_VT1 = 22.22, 30.75                   # ntap rails
YM, YB, YK = 23.7, 25.5, 32.3                 # Mo row, Mb row, XMku1
X_VL, X_VR = -10.2, 21.5                      # bottom rail's ends: out under the right column for the XMrep row
pcell(top, "ntap1", {"w": "%.2fu" % (X_VR - X_VL), "l": "1u"}, X_VL, Y_VT0)
m1(X_VL, Y_VT0 + 0.03, X_VR, Y_VT0 + 0.97)
pcell(top, "ntap1", {"w": "29.54u", "l": "1u"}, -20.34, Y_VT1)
m1(-20.34, Y_VT1 + 0.03, 9.2, Y_VT1 + 0.97)
m1(8.6, Y_VT0 + 0.5, 8.9, Y_VT1 + 0.5)        # the two rails joined
pin(top, "Metal1", "VIN", -20.34, Y_VT1 + 0.03, -19.84, Y_VT1 + 0.97)
for x1, x2, y1, y2 in ((X_VL - 0.7, X_VR + 0.7, Y_VW, YK + 0.92), (-20.96, 20.96, Y_VT1 - 0.62, YK + 0.92)):
    rect(top, "NWell", x1, y1, x2, y2)
    rect(top, "ThickGateOx", x1, y1, x2, y2)

# Mo row, hv PMOS w=0.3u: XMq1 (J1 K1 VIN) l=1u, XMr1 (K1 DI1 VIN) and XMo1 (O1 DI1 VIN) l=1.2u;
# XMo2 and a dummy in XMr1's place mirrored. Sources down to the rail, gates contacted above.
X_MQ, X_MR, X_MO = -10.12, -7.3, -4.95
Y_MG = YM + 0.65                              # gate contacts
dev("pmosHV", 0.3, 1.0, X_MQ, YM)
for s in (1, -1):
    dev("pmosHV", 0.3, 1.2, X_MR if s > 0 else -X_MR - 1.88, YM)
    dev("pmosHV", 0.3, 1.2, X_MO if s > 0 else -X_MO - 1.88, YM)
    colm1(X_MO, 1, 1.2, Y_VT0 + 0.9, YM, s)                  # Mo source
    colm1(X_MR, 1, 1.2, Y_VT0 + 0.9, YM, s)                  # Mr source / dummy
    rect(top, "pSD", s * (X_MR - 0.18), YM - 0.4, s * (X_MO + 2.06), YM + 0.7)   # one pSD: pSD.b
    pad(col(X_MO, 0, 1.2), YM + 0.15, s)                     # Mo drain: O
    v1(col(X_MO, 0, 1.2), YM + 0.15, s)
    m2v(-4.8, Y_OT0 + 0.5, YM + 0.15, s)
    gate_contact(gate(X_MO, 0, 1.2), YM + 0.48, Y_MG, s)
    gate_contact(gate(X_MR, 0, 1.2), YM + 0.48, Y_MG, s)
    m1(gate(X_MO, 0, 1.2) + 0.13, Y_MG - 0.13, -1.455, Y_MG + 0.13, s)   # Mo gate to DI
    v1(-1.6, Y_MG, s)
    m2v(-1.6, YI + 2.89, YB - 0.45, s)                       # DI: Mi drains, Mo gate, Mb drain
m1(gate(X_MR, 0, 1.2) - 0.13, Y_MG - 0.13, gate(X_MO, 0, 1.2), Y_MG + 0.13)   # XMr1 gate on DI1
colm1(X_MQ, 1, 1.0, Y_VT0 + 0.9, YM)                          # XMq1 source
colm1(X_MR, 0, 1.2, YM, Y_MG + 0.13)                          # K1: XMr1 drain to XMq1 gate
gate_contact(gate(X_MQ, 0, 1.0), YM + 0.48, Y_MG)
m1(gate(X_MQ, 0, 1.0) - 0.13, Y_MG - 0.13, col(X_MR, 0, 1.2) + 0.08, Y_MG + 0.13)
X_K1 = -7.75
v1(X_K1, Y_MG)
pad(X_J1, YM + 0.15)                                          # J1: XMq1 drain down to XMjs1, XMw1
v1(X_J1, YM + 0.15)
m2v(X_J1, Y_JS + 0.5, YM + 0.15)
# the dummy beside XMo2: drain on VIN, gate to VIN round its right end
colm1(X_MR, 0, 1.2, Y_VT0 + 0.9, YM, -1)
m1(X_MR - 0.46, Y_MG - 0.13, gate(X_MR, 0, 1.2) + 0.13, Y_MG + 0.13, -1)
m1(X_MR - 0.46, Y_VT0 + 0.9, X_MR - 0.2, Y_MG + 0.13, -1)

# Mb row: D | XMb1 XMpb XMb2 | D, hv PMOS w=1u l=4u turned on end; drains below, sources up to the rail
MB_ROW = [(-1.6, "DI1"), (0.0, "PB"), (1.6, "DI2")]
for xc in (-3.2, 3.2, -1.6, 0.0, 1.6):
    dev_r90("pmosHV", 1.0, 4.0, xc, YB)
poly(-2.28, YB + 0.34, 2.28, YB + 4.34)                       # PB gate
m1(-4.05, YB + 4.45, 4.05, Y_VT1 + 0.5)                       # sources to the rail
for xc, _ in MB_ROW:
    m1(xc - 0.13, YB - 0.6, xc + 0.13, YB + 0.23)
    v1(xc, YB - 0.45)
poly_contact(top, -0.8, YB + 2.34)                            # XMpb: gate on its drain
m1(-0.88, YB + 0.07, -0.72, YB + 2.47)
m1(-0.88, YB + 0.07, -0.5, YB + 0.23)
for s in (1, -1):
    poly_contact(top, s * -3.92, YB + 2.34)                   # dummies on VIN
    m1(-4.05, YB + 0.07, -3.79, Y_VT1 + 0.5, s)
    m1(-4.05, YB + 0.07, -3.7, YB + 0.23, s)

# XMku1 (K1 PB VIN), hv PMOS w=0.3u l=40u across the top: source left, drain (K1) right
dev("pmosHV", 0.3, 40.0, -20.34, YK)
colm1(-20.34, 0, 40.0, Y_VT1 + 0.9, YK)
gate_contact(0.0, YK + 0.48, YK + 0.65)
contact_via(0.0, YK + 0.65)
X_KD = col(-20.34, 1, 40.0)
pad(X_KD, YK + 0.15)
v1(X_KD, YK + 0.15)
Y_K1 = 31.95                                  # K1 on Metal3, over the VIN rail
m2fill(X_KD, Y_K1, YK + 0.15)
v2(X_KD, Y_K1)
m2v(X_K1, Y_MG, Y_K1)
v2(X_K1, Y_K1)
m3h(Y_K1, X_K1, X_KD)

# XMrep | XMcg: D | rep rep cg rep rep | D, hv PMOS w=1u l=1u turned on end in the VIN well (their bulk),
# out under the right column beside PB's track. XMcg is one more finger in line with its replica's four
# (XMrep at four times its W/L), in their middle, on one gate poly, so the two match in orientation and
# gradient; sources below, drains above. Rep sources PB, drains GB (its diode, by
# the gate contact in the left gap); XMcg source IBIAS (the pin), drain IB.
Y_R = 24.2
X_RD = [11.0, 20.6]                           # dummies, all on VIN
X_REP = [12.6, 14.2, 17.4, 19.0]
X_CG = 15.8
for xc in X_RD + X_REP + [X_CG]:
    dev_r90("pmosHV", 1.0, 1.0, xc, Y_R)
poly(X_REP[0] - 0.68, Y_R + 0.34, X_REP[3] + 0.68, Y_R + 1.34)      # GB gate over the five
for x1, x2 in ((X_REP[0], X_REP[1]), (X_REP[2], X_REP[3])):      # pairs: sources and drains joined
    m1(x1 - 0.5, Y_R + 0.07, x2 + 0.5, Y_R + 0.23)
    m1(x1 - 0.5, Y_R + 1.45, x2 + 0.5, Y_R + 1.61)
poly_contact(top, 13.4, Y_R + 0.84)                               # diode: gate to the left pair's drains
m1(13.32, Y_R + 0.84, 13.48, Y_R + 1.61)
m1(14.4, Y_R + 1.45, 14.7, Y_R + 2.2)                             # the two pairs' drains joined over XMcg
m1(14.4, Y_R + 1.9, 17.2, Y_R + 2.2)
m1(16.9, Y_R + 1.45, 17.2, Y_R + 2.2)
for x in (13.4, 17.4):                                            # PB from Metal3 to the pairs' sources
    pad(x, Y_R + 0.15)
    v1(x, Y_R + 0.15)
    v2(x, Y_R + 0.15)
m3h(Y_R + 0.2, 0.0, 17.4)                                         # PB, from XCpb's lead
Y_IBR = 23.6                                                      # IB: Metal3 over the rail to XMcg
v2(X_IB, Y_IBR)
m3h(Y_IBR, X_IB, X_CG)
v2(X_CG, Y_IBR)
m2v(X_CG, Y_IBR, Y_R + 0.15)
pad(X_CG, Y_R + 0.15)
v1(X_CG, Y_R + 0.15)
pad(X_CG, Y_R + 1.53)                                             # IBIAS: XMcg's source up to the pin
v1(X_CG, Y_R + 1.53)
m2v(X_CG, Y_R + 1.53, Y_R + 3.0)
v2(X_CG, Y_R + 3.0)
m3h(Y_R + 3.0, X_CG, X_CG + 1.0)
pin(top, "Metal3", "IBIAS", X_CG + 0.5, Y_R + 2.85, X_CG + 1.0, Y_R + 3.15)
pad(X_GB, Y_R + 1.53)                                             # GB from XMgst and XMnp
v1(X_GB, Y_R + 1.53)
for s in (1, -1):                                                 # dummies: gate, source, drain to the rail
    xs = X_RD[0] - 0.72 if s > 0 else X_RD[1] + 0.72
    poly_contact(top, xs, Y_R + 0.84)
    m1(xs - 0.13, Y_VT0 + 0.9, xs + 0.13, Y_R + 1.61)
    xd = X_RD[0] if s > 0 else X_RD[1]
    m1(min(xs, xd), Y_R + 0.07, max(xs, xd), Y_R + 0.23)
    m1(min(xs, xd), Y_R + 1.45, max(xs, xd), Y_R + 1.61)

# GB: XMnp's drain on Metal2 up between the O wells, Metal3 across to XMgst's drain and the XMrep row
Y_GB = 20.5
m2v(0.0, Y_NBV, Y_GB)
v2(0.0, Y_GB)
m3h(Y_GB, 0.0, X_GB)
v2(X_GB, Y_GB)
m2v(X_GB, Y_GS + 0.15, Y_R + 1.53)

# --- capacitors: cmim, top plate first ---------------------------------------------------------
# Left column (Metal5 right edge XAL): XCg1 (INP/G1) 8u, XCb1 (INP/O1) 6u, tops joined; XCgb (GB/VIN) 11.5u
# below them. Right column (Metal5 left edge XAR), bottoms on one VSS plate: XCg2 (G2) 8u, XCb2 (O2) 14u,
# XCk1 (K1) 5.77u; XCk (VIN/NBR) 3u beside XCg2.
# Over the VIN well, bottoms on VIN: XCd1 (DI1) 4u | XCpb (PB) 4.9u | XCd2 (DI2) 4u, mirrored.
XI_L, XI_R = XAL + 0.61, XAR - 0.61           # Metal5 islands of the column caps' leads
XB_L, XB_R = XAL - 0.3, XAR + 0.3             # bottom-plate vias, in the Metal5 margin
tg1 = cap(8.0, XAL - 8.6, 14.4)               # XCg1
tb1 = cap(6.0, XAL - 6.6, 24.2)               # XCb1
tg2 = cap(8.0, XAR + 0.6, 0.6)                # XCg2
tb2 = cap(14.0, XAR + 0.6, 10.4)              # XCb2
tk1 = cap(5.77, XAR + 0.6, 26.2)              # XCk1
rect(top, "Metal5", XAR, 9.2, XAR + 9.2, 9.8)     # the right column's plates joined (VSS)
rect(top, "Metal5", XAR, 25.0, XAR + 6.97, 25.6)
rect(top, "TopMetal1", XAL - 4.0, tg1[3] - 0.1, XAL - 2.36, tb1[1] + 0.1)   # XCg1 and XCb1 tops joined (INP)
cap_top(XI_L, Y_IN, x_plate=tg1[2])           # INP
cap_top(XI_R, 7.5, x_plate=tg2[0])            # G2: lead within the plate's height (TM1.a), Metal3 above NB
m3h(7.7, 3.2, XI_R)
v2(3.2, 7.7)
cap_top(XI_R, 19.0, x_plate=tb2[0])           # O2
m3h(19.0, 4.8, XI_R)
v2(4.8, 19.0)
cap_top(XI_R, 30.7, x_plate=tk1[0])           # K1, up to its track
rect(top, "Metal3", XI_R - 0.15, 30.7, XI_R + 0.15, Y_K1)
cap_bottom(XB_R, 0.3, down_to_m1=True)        # right column: VSS
cap_bottom(XB_L, Y_G1)                        # XCg1: G1
cap_bottom(XB_L, 23.9)                        # XCb1: O1
m3h(23.9, XB_L, -4.8)
v2(-4.8, 23.9)
Y_CV = 31.3                                   # top of the VIN-well caps' Metal5
Y_PB = Y_CV - 6.71                            # XCpb's lead on Metal3
m2v(0.0, Y_PB, YK + 0.65)                     # PB: XMpb drain, XCpb, XMku1 gate
tpb = cap(4.9, -2.45, Y_CV - 0.6 - 4.9)       # XCpb
cap_top(0.0, Y_CV - 6.1 - 0.61, y_plate=tpb[1])
for s in (1, -1):
    xc = -6.25                                # XCd centre
    td = cap(4.0, s * xc - 2.0, Y_CV - 4.6)
    cap_top(s * xc, Y_CV - 5.2 - 0.61, y_plate=td[1])
    m3h(Y_CV - 5.2 - 0.61, xc, -1.6, s)
    v2(-1.6, Y_CV - 5.2 - 0.61, s)
    m2fill(-1.6, YB - 0.45, Y_CV - 5.2 - 0.61, s)
    cap_bottom(s * xc, Y_CV - 0.3, down_to_m1=True)          # XCd: VIN, on the rail
cap_bottom(-2.75, Y_CV - 0.3, down_to_m1=True)    # XCpb: VIN
v2(0.0, Y_CV - 6.1 - 0.61)
m2fill(0.0, Y_CV - 6.1 - 0.61, YB - 0.45)

# XCgb (GB/VIN) 11.5u in the left column under XCg1, over XMjs1, XMp1 and XMw1: the one free place
# for its size inside the block's outline. Top plate GB by
# Metal3 to XMnp's drain line; bottom plate VIN by Metal4 up the left edge to the VIN well's top rail.
tgb = cap(11.5, XCL + 0.6, 0.6)
cap_top(tgb[2] + 1.29, 9.0, x_plate=tgb[2])
m3h(9.0, tgb[2] + 1.29, 0.0)
v2(0.0, 9.0)
X_GBV = XCL + 2.0
v4(X_GBV, 12.4)
rect(top, "Metal4", X_GBV - 0.15, 12.4, X_GBV + 0.15, Y_VT1 + 0.5)
v3(X_GBV, Y_VT1 + 0.5)
v2(X_GBV, Y_VT1 + 0.5)
v1(X_GBV, Y_VT1 + 0.5)
# XCk (VIN/NBR) 3u beside XCg2, over XMk's right end: bottom plate NBR straight down to XMk's drain
# strip, top plate VIN up to the detector's VIN track.
tk = cap(3.0, 22.2, 0.6)
cap_bottom(21.9, Y_K + 1.53, down_to_m1=True)
cap_top(23.7, Y_VK, y_plate=tk[3])

pin(top, "Metal1", "VSS", XCL + 0.6, 0.0, XCL + 1.1, 0.6)

gds = os.path.join(OUT, "ssf_meter.gds")
write_gds(ly, gds)
write_png(gds, "doc/plots/layout_ssf_meter.png", 900, 600)
print("wrote %s and doc/plots/layout_ssf_meter.png, %.2f x %.2f um" % (gds, top.dbbox().width(), top.dbbox().height()))
