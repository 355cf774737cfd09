# tail_mirror layout: input diode and tail in one row, VCP copy row, hv gate stack, PMOS self-cascode.
# Writes $out/tail_mirror.gds (out defaults to build/gds) and doc/plots/layout_tail_mirror.png.
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/tail_mirror.py -rd out=build/gds
import os
import pya

# drawing primitives
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from core import *  # noqa: E402,F401,F403

OUT = globals().get("out", "build/gds")
ly, top = new_layout("tail_mirror")

XL, XR = -2.7, 22.7       # block edges


def m1(x1, y1, x2, y2):
    rect(top, "Metal1", x1, y1, x2, y2)


def m2(x1, y1, x2, y2):
    rect(top, "Metal2", x1, y1, x2, y2)


def left(x0):
    """Metal1 column of a PCell's left source/drain: (x1, x2)."""
    return x0 + 0.07, x0 + 0.23


def right(x0, l):
    """Metal1 column of a one-finger PCell's right source/drain."""
    return x0 + l + 0.45, x0 + l + 0.61


def pad(x, y):
    """Metal1 0.29 x 0.32 around a stacked contact and via: their own pads fall short of M1.d."""
    m1(x - 0.145, y - 0.16, x + 0.145, y + 0.16)


def jumper(col, y1, y2):
    """Metal1 along a source/drain column from y1 to y2."""
    m1(col[0], y1, col[1], y2)


def ptap_rail(y, h=0.6):
    """Substrate tie across the block, Activ y .. y + h, with Metal1 over it."""
    pcell(top, "ptap1", {"w": "%.2fu" % (XR - XL), "l": "%.2fu" % h}, XL, y)
    m1(XL, y, XR, y + h)


def stack(x0, y_rows, w, l, model):
    """One-finger PCells of w x l stacked at x0, Activ bottoms at y_rows."""
    for y in y_rows:
        pcell(top, model, {"w": "%gu" % w, "l": "%gu" % l, "ng": "1"}, x0, y)


# --- substrate rails (VSS) ---------------------------------------------------------------------
Y_R0, Y_R1, Y_R2 = 0.0, 9.6, 19.5          # bottom, between rows A and B, under the hv rows
for y in (Y_R0, Y_R1, Y_R2):
    ptap_rail(y)
m1(XL, Y_R0, XL + 0.25, Y_R2 + 0.6)      # the rails joined at the left edge

# --- row A: input diode XMin1..4 and tail XMT, lv w=0.6u l=20u --------------------------------
# Bottom to top: dummy, Min1, Min2, MT, Min3, Min4, dummy: the diode's centroid is on MT.
# Min1..4 and MT share one gate poly (IIN); each dummy has its own, tied to VSS with its diffusion.
LA, WA = 20.0, 0.6
YA = [2.6, 3.7, 4.8, 5.9, 7.0]            # Min1, Min2, MT, Min3, Min4
YA_D = (1.4, 8.2)                          # dummies
stack(0.0, YA + list(YA_D), WA, LA, "nmos")
rect(top, "GatPoly", 0.34, YA[0] - 0.18, 0.34 + LA, YA[-1] + WA + 0.18)   # shared gate over the gaps
LCOL, RCOL = left(0.0), right(0.0, LA)
# dummies: source and drain down/up to the rails, gate by a contact beside the rail
jumper(LCOL, Y_R0 + 0.6, YA_D[0])
jumper(RCOL, Y_R0 + 0.6, YA_D[0])
jumper(LCOL, YA_D[1] + WA, Y_R1)
jumper(RCOL, YA_D[1] + WA, Y_R1)
def dummy_gate(y_edge, yc, y_rail):
    """Contact on a dummy's gate at yc, beyond its Activ edge y_edge, strapped to the rail at y_rail."""
    rect(top, "GatPoly", 5.19, y_edge, 5.49, yc)
    poly_contact(top, 5.34, yc)
    m1(5.21, yc, 5.47, y_rail)


dummy_gate(YA_D[0], YA_D[0] - 0.3, Y_R0 + 0.6)
dummy_gate(YA_D[1] + WA, YA_D[1] + WA + 0.3, Y_R1)
# Min1: VSS | N1 (its VSS through the dummy's column)
jumper(LCOL, YA_D[0] + WA, YA[0])
# Min1-Min2 on N1, Min3-Min4 on N3, at the right
jumper(RCOL, YA[0] + WA, YA[1])
jumper(RCOL, YA[3] + WA, YA[4])
# Min2 and Min3 on N2, at the left over Metal2 (MT's VSS passes between them)
for y in (YA[1], YA[3]):
    m1(-0.6, y + 0.15, LCOL[1], y + 0.45)
    via1(top, -0.45, y + 0.3)
m2(-0.55, YA[1] + 0.3, -0.35, YA[3] + 0.3)
# MT: VSS at the left, down a Metal1 column to the bottom rail; TAIL at the right to the edge
m1(-1.5, YA[2] + 0.15, LCOL[1], YA[2] + 0.45)
m1(-1.5, Y_R0 + 0.6, -1.2, YA[2] + 0.45)
m1(RCOL[0], YA[2] + 0.15, 21.95, YA[2] + 0.45)
via1(top, 21.8, YA[2] + 0.3)
m2(21.65, YA[2] + 0.15, XR, YA[2] + 0.45)
pin(top, "Metal2", "TAIL", XR - 0.5, YA[2] + 0.15, XR, YA[2] + 0.45)
# shared gate: contact in the gap between MT and Min3, up to IIN on Metal2
Y_GA = YA[2] + WA + 0.25
poly_contact(top, 10.0, Y_GA)
pad(10.0, Y_GA)
via1(top, 10.0, Y_GA)

# --- cascode XMcas, lv w=2u l=0.5u, left of row A: IIN | Z ----------------------------------
X_CAS, Y_CAS = -2.3, 6.0
pcell(top, "nmos", {"w": "2u", "l": "0.5u", "ng": "1"}, X_CAS, Y_CAS)
CL, CR = left(X_CAS), right(X_CAS, 0.5)
m1(CR[0], YA[4] + 0.15, LCOL[1], YA[4] + 0.45)             # Z: source to Min4
rect(top, "GatPoly", X_CAS + 0.34, Y_CAS + 2.0, X_CAS + 0.84, Y_CAS + 2.53)
poly_contact(top, X_CAS + 0.59, Y_CAS + 2.38)                # gate on its drain
jumper(CL, Y_CAS + 2.0, Y_CAS + 2.51)
m1(CL[0], Y_CAS + 2.25, X_CAS + 0.72, Y_CAS + 2.51)
via1(top, X_CAS + 0.3, Y_CAS + 2.38)
Y_IIN = Y_CAS + 2.38
m2(XL, Y_IIN - 0.15, 10.1, Y_IIN + 0.15)
pin(top, "Metal2", "IIN", XL, Y_IIN - 0.15, XL + 0.5, Y_IIN + 0.15)

# --- row B: VCP copy XMv1..8, lv w=0.3u l=10u --------------------------------------------------
# Eight units stacked, a dummy at each end; the chain zigzags from VSS (right of Mv1) to X
# (right of Mv8), each link a Metal1 jumper between neighbours.
LB, WB = 10.0, 0.3
YB = [11.9 + 0.8 * k for k in range(8)]
YB_D = (11.0, 18.4)
stack(0.0, YB + list(YB_D), WB, LB, "nmos")
rect(top, "GatPoly", 0.34, YB[0] - 0.18, 0.34 + LB, YB[-1] + WB + 0.18)
LCOL_B, RCOL_B = left(0.0), right(0.0, LB)
jumper(LCOL_B, Y_R1 + 0.6, YB_D[0])
jumper(RCOL_B, Y_R1 + 0.6, YB_D[0])
jumper(LCOL_B, YB_D[1] + WB, Y_R2)
jumper(RCOL_B, YB_D[1] + WB, Y_R2)
dummy_gate(YB_D[0], YB_D[0] - 0.3, Y_R1 + 0.6)
dummy_gate(YB_D[1] + WB, YB_D[1] + WB + 0.3, Y_R2)
jumper(RCOL_B, YB_D[0] + WB, YB[0])                 # Mv1 source on VSS through the dummy's column
for k in range(7):                                  # links M1..M7: left, right, left, ...
    jumper(LCOL_B if k % 2 == 0 else RCOL_B, YB[k] + WB, YB[k + 1])
Y_GB = YB[3] + WB + 0.25                            # shared gate contact between Mv4 and Mv5
poly_contact(top, 10.0, Y_GB)
pad(10.0, Y_GB)
via1(top, 10.0, Y_GB)
m2(9.9, Y_GA, 10.1, Y_GB)                           # IIN

# --- hv NMOS: XMk (VCP G X) w=4u l=1u and XMnq (PQ NB VSS) w=1u l=4u ----------------------------
X_K, Y_K = 12.0, 14.2
pcell(top, "nmosHV", {"w": "4u", "l": "1u", "ng": "1"}, X_K, Y_K)
KL, KR = left(X_K), right(X_K, 1.0)
m1(RCOL_B[0], YB[7], KL[1], YB[7] + WB)             # X: Mv8 to the source of Mk
rect(top, "GatPoly", X_K + 0.69, Y_K - 0.6, X_K + 0.99, Y_K)
poly_contact(top, X_K + 0.84, Y_K - 0.45)           # gate G below
pad(X_K + 0.84, Y_K - 0.45)
via1(top, X_K + 0.84, Y_K - 0.45)
jumper(KR, Y_K + 4.0, Y_K + 4.55)                   # drain VCP up to Metal2
via1(top, X_K + 1.53, Y_K + 4.55)
X_NQ, Y_NQ = 16.0, 15.5
pcell(top, "nmosHV", {"w": "1u", "l": "4u", "ng": "1"}, X_NQ, Y_NQ)
QL, QR = left(X_NQ), right(X_NQ, 4.0)
jumper(QL, Y_R1 + 0.6, Y_NQ)                        # source VSS
rect(top, "GatPoly", X_NQ + 2.2, Y_NQ - 0.6, X_NQ + 2.5, Y_NQ)
poly_contact(top, X_NQ + 2.35, Y_NQ - 0.45)         # gate NB below, to the right edge
m1(X_NQ + 2.22, Y_NQ - 0.58, X_NQ + 2.9, Y_NQ - 0.32)
via1(top, X_NQ + 2.75, Y_NQ - 0.45)
Y_NB = Y_NQ - 0.45
m2(X_NQ + 2.6, Y_NB - 0.15, XR, Y_NB + 0.15)
pin(top, "Metal2", "NB", XR - 0.5, Y_NB - 0.15, XR, Y_NB + 0.15)
m1(QR[0], Y_NQ + 0.35, 21.15, Y_NQ + 0.65)          # drain PQ to Metal2
via1(top, 21.0, Y_NQ + 0.5)
rect(top, "ThickGateOx", 11.5, Y_R1 + 0.9, 21.5, Y_R2 - 0.3)

# --- hv NMOS gate stack: XMg2 (G2 G2 VSS), XMg1 (G G G2), w=0.3u l=20u ---------------------------
LG, WG = 20.0, 0.3
Y_G2, Y_G1 = 21.0, 21.9
stack(0.0, (Y_G2, Y_G1), WG, LG, "nmosHV")
GL, GR = left(0.0), right(0.0, LG)
jumper(GL, Y_R2 + 0.6, Y_G2)                        # Mg2 source VSS
jumper(GR, Y_G2 + WG, Y_G1)                         # G2: Mg2 drain, Mg1 source
rect(top, "GatPoly", 19.83, Y_G2 - 0.55, 20.13, Y_G2)
poly_contact(top, 19.98, Y_G2 - 0.4)                # Mg2 gate on G2
m1(19.85, Y_G2 - 0.53, GR[1], Y_G2 - 0.27)
jumper(GR, Y_G2 - 0.53, Y_G2)
rect(top, "GatPoly", 0.41, Y_G1 + WG, 0.71, Y_G1 + WG + 0.45)
poly_contact(top, 0.56, Y_G1 + WG + 0.3)            # Mg1 gate on G
jumper(GL, Y_G1 + WG, Y_G1 + WG + 0.43)
m1(GL[0], Y_G1 + WG + 0.17, 1.15, Y_G1 + WG + 0.43)
via1(top, 1.0, Y_G1 + WG + 0.3)
Y_GW = Y_G1 + WG + 0.3                              # G on Metal2 across to the Mpg column

# --- PMOS (one n-well, VIN): XMb4..XMb1 w=4u l=1u on one diffusion, XMa w=0.4u l=20u above,
# XMpg/XMpq w=1u l=4u on one diffusion at the right ---------------------------------------------
Y_W = 23.0                                          # n-well bottom
Y_B = 23.7                                          # Mb and Mpq/Mpg Activ bottom
for k in range(4):                                  # Mb4 (Y side) at x = 0 ... Mb1 (VCP side)
    pcell(top, "pmosHV", {"w": "4u", "l": "1u", "ng": "1"}, 1.38 * k, Y_B)
Y_MA = 28.45
pcell(top, "pmosHV", {"w": "0.4u", "l": "20u", "ng": "1"}, 0.0, Y_MA)
# all Mb gates joined by a poly bar that also meets Ma's gate: one VCP gate net
rect(top, "GatPoly", 0.34, Y_B + 4.1, 5.48, Y_MA - 0.15)
rect(top, "Cont", 4.9, Y_B + 4.27, 5.06, Y_B + 4.43)
m1(4.83, Y_B + 4.2, 5.75, Y_B + 4.5)                # to Mb1's drain
jumper((5.59, 5.75), Y_B + 4.0, Y_B + 4.5)
jumper(left(0.0), Y_B + 4.0, Y_MA)                  # Y: Mb4 source, Ma drain
m1(5.59, Y_B + 1.7, 6.1, Y_B + 2.0)                 # VCP to Metal2
via1(top, 5.95, Y_B + 1.85)
Y_VCP = Y_B + 1.85
m2(XL, Y_VCP - 0.1, X_K + 1.63, Y_VCP + 0.1)
m2(X_K + 1.43, Y_K + 4.55, X_K + 1.63, Y_VCP + 0.1)
pin(top, "Metal2", "VCP", XL, Y_VCP - 0.1, XL + 0.5, Y_VCP + 0.1)
# Mpg (G | VIN) and Mpq (VIN | PQ), gates on PQ by a bar above
X_P = 11.62
pcell(top, "pmosHV", {"w": "1u", "l": "4u", "ng": "1"}, X_P, Y_B)
pcell(top, "pmosHV", {"w": "1u", "l": "4u", "ng": "1"}, X_P + 4.38, Y_B)
rect(top, "GatPoly", X_P + 0.34, Y_B + 1.1, X_P + 8.72, Y_B + 1.55)
rect(top, "Cont", 19.9, Y_B + 1.27, 20.06, Y_B + 1.43)
m1(19.83, Y_B + 1.2, 20.61, Y_B + 1.5)
jumper(right(X_P + 4.38, 4.0), Y_B + 1.0, Y_B + 1.5)
m1(20.45, Y_B + 0.35, 21.15, Y_B + 0.65)            # PQ from Mnq on Metal2
via1(top, 21.0, Y_B + 0.5)
m2(20.9, Y_NQ + 0.5, 21.1, Y_B + 0.5)
jumper(left(X_P), Y_B - 0.5, Y_B)                   # G down to Metal2
via1(top, X_P + 0.15, Y_B - 0.35)
m2(X_P + 0.05, Y_K - 0.6, X_P + 0.25, Y_B - 0.35)
m2(X_P + 0.05, Y_K - 0.55, X_K + 0.99, Y_K - 0.35)  # to Mk's gate
m2(0.85, Y_GW - 0.1, X_P + 0.25, Y_GW + 0.1)        # to Mg1
# VIN: ntap rail over the top, Ma and the Mpq/Mpg source up to it
Y_NT = 29.8
pcell(top, "ntap1", {"w": "20.68u", "l": "1u"}, 0.0, Y_NT)
m1(0.0, Y_NT, 20.68, Y_NT + 1.0)
jumper(right(0.0, 20.0), Y_MA + 0.4, Y_NT)
jumper(right(X_P, 4.0), Y_B + 1.0, Y_NT)
pin(top, "Metal1", "VIN", 0.0, Y_NT, 0.5, Y_NT + 1.0)
rect(top, "NWell", -0.62, Y_W, 21.3, Y_NT + 1.7)
rect(top, "ThickGateOx", -0.9, Y_R2 + 0.9, 21.6, Y_NT + 1.7)

pin(top, "Metal1", "VSS", XL, Y_R0, XL + 0.5, Y_R0 + 0.6)

gds = os.path.join(OUT, "tail_mirror.gds")
write_gds(ly, gds)
write_png(gds, "doc/plots/layout_tail_mirror.png", 500, 620)
print("wrote %s and doc/plots/layout_tail_mirror.png, %.2f x %.2f um" % (gds, top.dbbox().width(), top.dbbox().height()))
