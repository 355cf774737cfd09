# error_amp layout: NMOS input pair, cascoded PMOS mirror load.
# Writes $out/error_amp.gds (out defaults to build/gds) and doc/plots/layout_error_amp.png.
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/error_amp.py -rd out=build/gds
import os
import pya

# drawing primitives
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from core import *  # noqa: E402,F401,F403

OUT = globals().get("out", "build/gds")
ly, top = new_layout("error_amp")

W = 0.26      # width of the drawn Metal1 verticals
GAP = 0.6     # Activ to Activ between devices in a row
PITCH = 0.6   # Metal2 track pitch (0.3 um tracks)


def col_x(x0, l, k):
    """Centre of source/drain column k of a PCell at x0 with gate length l."""
    return x0 + 0.15 + k * (l + 0.38)


def gate_x(x0, l, k):
    """Centre of gate finger k."""
    return x0 + 0.34 + k * (l + 0.38) + l / 2


def gate_down(x0, l, k, ya):
    """Extend finger k below its Activ (bottom edge ya) to a contact; returns the contact's y."""
    x1 = x0 + 0.34 + k * (l + 0.38)
    yc = ya - 0.24
    rect(top, "GatPoly", x1, ya - 0.18, x1 + l, yc - 0.15)
    poly_contact(top, x1 + l / 2, yc)
    return yc


def gate_up(x0, l, k, ya):
    """Extend finger k above its Activ (top edge ya) to a contact; returns the contact's y."""
    x1 = x0 + 0.34 + k * (l + 0.38)
    yc = ya + 0.24
    rect(top, "GatPoly", x1, ya + 0.18, x1 + l, yc + 0.15)
    poly_contact(top, x1 + l / 2, yc)
    return yc


def vert(x, y1, y2):
    rect(top, "Metal1", x - W / 2, y1, x + W / 2, y2)


# --- rows: PMOS row MC1 | dummy | mirror ABBA | dummy | MC2 (one n-well), NMOS row below ---------
# Widths of Activ: mirror ng=4 at l=4u, 17.82; dummy l=4u, 4.68; cascode ng=2 at l=1u, 3.06;
# pair ng=4 at l=2u, 9.82; NMOS dummy 2.68.
YP = 0.0                     # bottom of the PMOS Activ
YN = YP - 6.25               # bottom of the NMOS Activ
TRACK = [YP - 0.8 - PITCH * i for i in range(6)]   # Metal2 tracks between the rows
T_VCP, T_P1, T_P2, T_D1, T_OUT, T_TAIL = TRACK
T_INN, T_INP = YN - 0.8, YN - 0.8 - PITCH          # Metal2 tracks under the pair

x_mc1 = 0.0
x_dpl = x_mc1 + 3.06 + GAP
x_mp = x_dpl + 4.68 + GAP
x_dpr = x_mp + 17.82 + GAP
x_mc2 = x_dpr + 4.68 + GAP
x_end = x_mc2 + 3.06
x_mid = x_mp + 17.82 / 2
x_dnl = x_mid - 9.82 / 2 - GAP - 2.68
x_mn = x_mid - 9.82 / 2
x_dnr = x_mn + 9.82 + GAP

# cascodes XMC1 (P1 D1 P1) and XMC2 (P2 OUT P2), w=4u l=1u as two 2 um fingers each
pcell(top, "pmosHV", {"w": "4u", "l": "1u", "ng": "2"}, x_mc1, YP)
pcell(top, "pmosHV", {"w": "4u", "l": "1u", "ng": "2"}, x_mc2, YP)
# mirror XMP1/XMP2, w=2u l=4u each as two 1 um fingers, ABBA: columns P1 VIN P2 VIN P1
pcell(top, "pmosHV", {"w": "4u", "l": "4u", "ng": "4"}, x_mp, YP)
# mirror dummies, gate, source and drain on VIN
pcell(top, "pmosHV", {"w": "1u", "l": "4u", "ng": "1"}, x_dpl, YP)
pcell(top, "pmosHV", {"w": "1u", "l": "4u", "ng": "1"}, x_dpr, YP)
# input pair XMN1/XMN2, w=4u l=2u each as two 2 um fingers, ABBA: columns D1 TAIL OUT TAIL D1
pcell(top, "nmosHV", {"w": "8u", "l": "2u", "ng": "4"}, x_mn, YN)
# pair dummies, gate, source and drain on VSS
pcell(top, "nmosHV", {"w": "2u", "l": "2u", "ng": "1"}, x_dnl, YN)
pcell(top, "nmosHV", {"w": "2u", "l": "2u", "ng": "1"}, x_dnr, YN)

# --- taps and rails ---------------------------------------------------------------------------
XL, XR = x_mc1 - 0.62, x_end + 0.62          # block edges: the n-well's
Y_NTAP = YP + 2.95                           # VIN rail, ntap1 1 um high
pcell(top, "ntap1", {"w": "%.2fu" % (XR - XL - 1.0), "l": "1u"}, XL + 0.5, Y_NTAP)
rect(top, "Metal1", XL, Y_NTAP + 0.1, XR, Y_NTAP + 0.9)
Y_PTAP = YN - 2.7                            # VSS rail, ptap1 0.78 um high
pcell(top, "ptap1", {"w": "%.2fu" % (XR - XL - 1.0), "l": "0.78u"}, XL + 0.5, Y_PTAP)
rect(top, "Metal1", XL, Y_PTAP + 0.09, XR, Y_PTAP + 0.69)
Y_VIN_RAIL = Y_NTAP + 0.1
Y_VSS_RAIL = Y_PTAP + 0.69

# one n-well over the PMOS row and the ntap; one pSD over the PMOS row; thick oxide over both rows
rect(top, "NWell", XL, YP - 0.62, XR, Y_NTAP + 1.24)
rect(top, "pSD", x_mc1 - 0.18, YP - 0.4, x_end + 0.18, YP + 2.4)
rect(top, "ThickGateOx", XL, YP - 0.62, XR, YP + 2.62)
rect(top, "ThickGateOx", x_dnl - 0.27, YN - 0.52, x_dnr + 2.68 + 0.27, YN + 2.52)

# --- cascodes --------------------------------------------------------------------------------
for x0, src_track, drn_track in ((x_mc1, T_P1, T_D1), (x_mc2, T_P2, T_OUT)):
    for k in (0, 2):                          # sources down to P1 / P2
        vert(col_x(x0, 1, k), YP + 0.3, src_track)
        via1(top, col_x(x0, 1, k), src_track)
    vert(col_x(x0, 1, 1), YP + 0.3, drn_track)  # drain down to D1 / OUT
    via1(top, col_x(x0, 1, 1), drn_track)
    for k in (0, 1):                          # gates to VCP
        yc = gate_down(x0, 1, k, YP)
        vert(gate_x(x0, 1, k), yc, T_VCP)
        via1(top, gate_x(x0, 1, k), T_VCP)

# --- mirror ----------------------------------------------------------------------------------
for k, track in ((0, T_P1), (2, T_P2), (4, T_P1)):
    vert(col_x(x_mp, 4, k), YP + 0.3, track)
    via1(top, col_x(x_mp, 4, k), track)
for k in (1, 3):                              # sources up to the VIN rail
    vert(col_x(x_mp, 4, k), YP + 0.7, Y_VIN_RAIL + 0.2)
for k in range(4):                            # all four gates on D1
    yc = gate_down(x_mp, 4, k, YP)
    vert(gate_x(x_mp, 4, k), yc, T_D1)
    via1(top, gate_x(x_mp, 4, k), T_D1)
for x0 in (x_dpl, x_dpr):                     # dummies on VIN
    for k in (0, 1):
        vert(col_x(x0, 4, k), YP + 0.7, Y_VIN_RAIL + 0.2)
    yc = gate_up(x0, 4, 0, YP + 1.0)
    vert(gate_x(x0, 4, 0), yc, Y_VIN_RAIL + 0.2)

# --- input pair ------------------------------------------------------------------------------
for k, track in ((0, T_D1), (1, T_TAIL), (2, T_OUT), (3, T_TAIL), (4, T_D1)):
    vert(col_x(x_mn, 2, k), YN + 1.7, track)
    via1(top, col_x(x_mn, 2, k), track)
for k, track in ((0, T_INP), (1, T_INN), (2, T_INN), (3, T_INP)):
    yc = gate_down(x_mn, 2, k, YN)
    vert(gate_x(x_mn, 2, k), yc, track)
    via1(top, gate_x(x_mn, 2, k), track)
for x0 in (x_dnl, x_dnr):                     # dummies on VSS
    for k in (0, 1):
        vert(col_x(x0, 2, k), YN + 0.3, Y_VSS_RAIL - 0.2)
    yc = gate_down(x0, 2, 0, YN)
    vert(gate_x(x0, 2, 0), yc, Y_VSS_RAIL - 0.2)

# --- Metal2 tracks, 0.3 um high; ports run to the block's edge ---------------------------------
def track(y, x1, x2):
    rect(top, "Metal2", x1, y - 0.15, x2, y + 0.15)


track(T_VCP, XL, gate_x(x_mc2, 1, 1) + 0.145)
track(T_P1, col_x(x_mc1, 1, 0) - 0.145, col_x(x_mp, 4, 4) + 0.145)
track(T_P2, col_x(x_mp, 4, 2) - 0.145, col_x(x_mc2, 1, 2) + 0.145)
track(T_D1, col_x(x_mc1, 1, 1) - 0.145, gate_x(x_mp, 4, 3) + 0.145)
track(T_OUT, col_x(x_mn, 2, 2) - 0.145, XR)
track(T_TAIL, XL, col_x(x_mn, 2, 3) + 0.145)
track(T_INN, XL, gate_x(x_mn, 2, 2) + 0.145)
track(T_INP, XL, gate_x(x_mn, 2, 3) + 0.145)

pin(top, "Metal2", "VCP", XL, T_VCP - 0.15, XL + 0.5, T_VCP + 0.15)
pin(top, "Metal2", "TAIL", XL, T_TAIL - 0.15, XL + 0.5, T_TAIL + 0.15)
pin(top, "Metal2", "INN", XL, T_INN - 0.15, XL + 0.5, T_INN + 0.15)
pin(top, "Metal2", "INP", XL, T_INP - 0.15, XL + 0.5, T_INP + 0.15)
pin(top, "Metal2", "OUT", XR - 0.5, T_OUT - 0.15, XR, T_OUT + 0.15)
pin(top, "Metal1", "VIN", XL, Y_NTAP + 0.1, XL + 0.5, Y_NTAP + 0.9)
pin(top, "Metal1", "VSS", XL, Y_PTAP + 0.09, XL + 0.5, Y_PTAP + 0.69)

gds = os.path.join(OUT, "error_amp.gds")
write_gds(ly, gds)
write_png(gds, "doc/plots/layout_error_amp.png")
print("wrote %s and doc/plots/layout_error_amp.png, %.2f x %.2f um" % (gds, top.dbbox().width(), top.dbbox().height()))
