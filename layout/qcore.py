# Sawnec quantizer core layout
import math
import os
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT_GDS = os.path.join(ROOT, os.environ.get("QCORE_GDS", "build/layout/qcore.gds"))
OUT_PNG = os.path.join(ROOT, os.environ.get("QCORE_PNG", "docs/qcore-layout.png"))
STDCELL_GDS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

# capacitor array (cap_cmim sides, um)
CAP_UNIT = 8.2
CAP_HALF = 5.8
CAP_LADDER = 25.0
CAP_REPLICA = 11.55
CAP_BOOT = 11.55

# threshold ladder (rppd, um)
LADDER_W = 1.0
LADDER_OUTER_L = 143.4
LADDER_INNER_L = 23.25

# C_DAC1 switched half
W_DAC1_P, L_DAC1_P = 1.0, 0.13
W_DAC1_N, L_DAC1_N = 0.5, 0.13
W_DAC1_Z, L_DAC1_Z = 4.0, 0.5

# fixed bottom plates
W_HALF_HOLD, L_HOLD = 1.0, 0.5
W_DAC2_HOLD = 2.0

# C_res switches
W_RES_TOP, W_RES_BOTTOM, W_RES_FLIP, W_RES_OUT, L_RES = 4.0, 8.0, 4.0, 4.0, 0.5

# buffer reset: each input to VCM, and the output short split in two halves, one on each side
W_BRST, L_BRST = 2.0, 0.5
W_BRST_SHORT = 8.0

# bootstrapped switch (qboot), all at 0.13 um
L_BOOT = 0.13
W_BOOT_SW, W_BOOT_M1, W_BOOT_M3, W_BOOT_M4, W_BOOT_M5 = 4.0, 1.0, 1.0, 2.0, 2.0
W_BOOT_M6, W_BOOT_M7, W_BOOT_M8, W_BOOT_M9 = 0.5, 1.0, 2.0, 2.0

# comparator
W_TAIL, L_TAIL = 1.0, 0.13
W_INPUT, L_INPUT = 6.0, 0.9
W_LATCH_N, W_LATCH_P, L_LATCH = 6.0, 4.0, 0.3
W_RESET_OUT, W_RESET_INT, L_RESET = 1.0, 2.0, 0.13
W_REPLICA_TIE, L_REPLICA_TIE = 4.0, 0.5
W_CLKINV_P, W_CLKINV_N = 0.6, 0.4
W_REPLICA_RST = 2.0
W_OUTINV1_P, W_OUTINV1_N = 0.4, 0.6
W_OUTINV2_P, W_OUTINV2_N = 1.2, 0.8
W_SR = 1.0
W_DONE_P, W_DONE_N = 0.8, 0.6
W_DONE2_P, W_DONE2_N = 0.6, 0.4
W_DONE3_P, W_DONE3_N = 1.2, 0.8
L_LOGIC = 0.13
# fingers of the StrongARM's large devices, so that its rows stay low
NG_INPUT, NG_LATCH_N, NG_LATCH_P = 2, 2, 2
# space between the two comparator blocks, and between a block and its replica devices
BLOCK_GAP = 2.0
REPLICA_GAP = 1.5
# space between a row of the block and its channels' tracks
BLOCK_CLEAR = 0.35

PORTS = "VIP VIN BIP BIN BOP BON VREFP VREFN VCM PS PT CK TRA TRB FLA FLB BRST QH QL DONE AVDD DVDD VSS".split()
SUPPLIES = ("AVDD", "DVDD", "VSS")
# floating plates and StrongARM nodes: their columns and tracks keep a wider space from every other net
SENSITIVE = ("TP", "TN", "RATP", "RATN", "RBTP", "RBTN", "XCH.GP", "XCH.GN", "XCL.GP", "XCL.GN",
             "QH", "QHB", "QL", "QLB")
# pairs whose tracks are drawn to the same span in each channel, so that both carry the same wire
PAIRS = [("TP", "TN"), ("RATP", "RATN"), ("RBTP", "RBTN"), ("XCH.GP", "XCH.GN"), ("XCL.GP", "XCL.GN")]
# comparator nets and their mirror images within the comparator block
MIRROR = dict(DL="DR", OL="OR", SL="SR", SLB="SRB", NS1="NS2", Q="QB", PD1="PD2", INP="INN", GN="GP")
MIRROR.update({b: a for a, b in list(MIRROR.items())})
# within the block: the tail node's column stands on the axis, the clock and supplies have a mirrored pair
BLOCK_AXIS = ("TL", "DONE")
BLOCK_SPLIT = ("CLK", "VSS", "DVDD")
# the nodes on the way to a decision, whose columns keep a wider space from every other column; the
# outputs' columns stand at the block's outer edges
BLOCK_QUIET = ("TL", "DL", "DR", "OL", "OR", "SL", "SR", "SLB", "SRB")
BLOCK_EDGE = ("Q", "QB")
# a stage's input and output, whose columns keep the wider space from each other too
BLOCK_APART = [{"OL", "SL"}, {"SL", "SLB"}, {"SLB", "Q"}, {"OR", "SR"}, {"SR", "SRB"}, {"SRB", "QB"}]
QUIET_SPACE = 0.8
SENSITIVE_SPACE = 0.6
SENSITIVE_LANE = 0.35

# drawing rules in use (um)
GRID = 0.005
PAD = 0.29
PAD_ISOLATED = 0.31
TRACK_MIN = 0.8
DEVICE_GAP = 0.45
FINGER_MAX = 10.0
TAP = 0.5
STUB_PITCH = 0.5
TRACK_SPACE = 0.26
TRUNK_SPACE = 0.4
SUPPLY_WIDTH = 0.6
SIGNAL_WIDTH = 0.29
WELL_MARGIN = 0.4
WELL_SPACE = 2.0
CLEAR = 0.6
TAP_EVERY = 12.0
CAP_GAP_X = 2.0
CAP_GAP_Y = 3.6


def snap(value):
    return round(value / GRID) * GRID


def dbu(value):
    return int(round(value / GRID)) * 5


def fmt(value):
    return "%gu" % value


def width_of(net):
    return SUPPLY_WIDTH if net in SUPPLIES else SIGNAL_WIDTH


# layout and layers
layout = pya.Layout()
layout.dbu = 0.001
layout.read(STDCELL_GDS)
top = layout.create_cell("qcore")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


# drawing target: the top cell, or the comparator cell while that is drawn
canvas = top


def rect(name, x0, y0, x1, y1):
    canvas.shapes(layer[name]).insert(pya.Box(dbu(min(x0, x1)), dbu(min(y0, y1)), dbu(max(x0, x1)), dbu(max(y0, y1))))


def square(name, x, y, side):
    rect(name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def via(cut, lower, upper, x, y, lower_pad=True):
    square(cut, x, y, 0.19)
    if lower_pad:
        square(lower, x, y, PAD_ISOLATED if lower_pad == "isolated" else PAD)
    square(upper, x, y, PAD)


pcells = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
    return pcells[key]


def place(cell, x, y, rotation=0, mirror=False):
    trans = pya.Trans(rotation, mirror, dbu(x), dbu(y))
    canvas.insert(pya.CellInstArray(cell.cell_index(), trans))


# device lists
def mos(name, kind, w, l, d, g, s, b):
    return dict(name=name, kind=kind, w=w, l=l, d=d, g=g, s=s, b=b)


def qboot(prefix, inp, out, on, onb):
    net = lambda n: {"IN": inp, "OUT": out, "ON": on, "ONB": onb, "AVDD": "AVDD", "VSS": "VSS"}.get(n, prefix + "." + n)
    nmos = [
        mos(prefix + ".XMS", "n", W_BOOT_SW, L_BOOT, net("IN"), net("G"), net("OUT"), "VSS"),
        mos(prefix + ".XM9", "n", W_BOOT_M9, L_BOOT, net("CBB"), net("G"), net("IN"), "VSS"),
        mos(prefix + ".XM7", "n", W_BOOT_M7, L_BOOT, net("P"), net("ON"), net("CBB"), "VSS"),
        mos(prefix + ".XM1", "n", W_BOOT_M1, L_BOOT, net("CBB"), net("ONB"), "VSS", "VSS"),
        mos(prefix + ".XM5", "n", W_BOOT_M5, L_BOOT, net("GD"), net("ONB"), "VSS", "VSS"),
        mos(prefix + ".XM4", "n", W_BOOT_M4, L_BOOT, net("G"), "AVDD", net("GD"), "VSS"),
    ]
    pmos_avdd = [mos(prefix + ".XM6", "p", W_BOOT_M6, L_BOOT, net("P"), net("ON"), "AVDD", "AVDD")]
    pmos_boot = [
        mos(prefix + ".XM3", "p", W_BOOT_M3, L_BOOT, net("CBT"), net("G"), "AVDD", net("CBT")),
        mos(prefix + ".XM8", "p", W_BOOT_M8, L_BOOT, net("CBT"), net("P"), net("G"), net("CBT")),
    ]
    cap = (net("CBT"), net("CBB"))
    return nmos, pmos_avdd, pmos_boot, cap


def side(p):
    """Switch devices of one side; p is True for the P side."""
    s = "P" if p else "N"
    other = "N" if p else "P"
    e_high, e_low = ("EPN", "EN") if p else ("ENN", "EP")
    bottom_in, out = ("BIN", "BOP") if p else ("BIP", "BON")
    own_in, other_out = ("BIP", "BON") if p else ("BIN", "BOP")
    plate = "TP" if p else "TN"
    nmos = [
        mos("XB1%sN" % s, "n", W_DAC1_N, L_DAC1_N, "BD1" + s, e_low, "VREFN", "VSS"),
        mos("XB1%sZN" % s, "n", W_DAC1_Z, L_DAC1_Z, "BD1" + s, "EZ", "VCM", "VSS"),
        mos("XH1%sN" % s, "n", W_HALF_HOLD, L_HOLD, "BH1" + s, "DVDD", "VCM", "VSS"),
        mos("XB2%sN" % s, "n", W_DAC2_HOLD, L_HOLD, "BD2" + s, "DVDD", "VCM", "VSS"),
        mos("XA%sT1" % s, "n", W_RES_TOP, L_RES, "RAT" + s, "TRAdt", plate, "VSS"),
        mos("XA%sB1" % s, "n", W_RES_BOTTOM, L_RES, "RAB" + s, "TRAt", "VCM", "VSS"),
        mos("XA%sF1" % s, "n", W_RES_FLIP, L_RES, "RAB" + s, "FLAt", bottom_in, "VSS"),
        mos("XA%sO1" % s, "n", W_RES_OUT, L_RES, "RAT" + s, "FLAt", out, "VSS"),
        mos("XB%sT1" % s, "n", W_RES_TOP, L_RES, "RBT" + s, "TRBdt", plate, "VSS"),
        mos("XB%sB1" % s, "n", W_RES_BOTTOM, L_RES, "RBB" + s, "TRBt", "VCM", "VSS"),
        mos("XB%sF1" % s, "n", W_RES_FLIP, L_RES, "RBB" + s, "FLBt", bottom_in, "VSS"),
        mos("XB%sO1" % s, "n", W_RES_OUT, L_RES, "RBT" + s, "FLBt", out, "VSS"),
        mos("XRS%s1" % s, "n", W_BRST, L_BRST, own_in, "BRSTt", "VCM", "VSS"),
        mos("XRSO%s1" % s, "n", W_BRST_SHORT, L_BRST, out, "BRSTt", other_out, "VSS"),
    ]
    pmos = [
        mos("XB1%sP" % s, "p", W_DAC1_P, L_DAC1_P, "BD1" + s, e_high, "VREFP", "AVDD"),
        mos("XB1%sZP" % s, "p", W_DAC1_Z, L_DAC1_Z, "BD1" + s, "EZB", "VCM", "AVDD"),
        mos("XH1%sP" % s, "p", W_HALF_HOLD, L_HOLD, "BH1" + s, "VSS", "VCM", "AVDD"),
        mos("XB2%sP" % s, "p", W_DAC2_HOLD, L_HOLD, "BD2" + s, "VSS", "VCM", "AVDD"),
        mos("XA%sT2" % s, "p", W_RES_TOP, L_RES, "RAT" + s, "TRAdb", plate, "AVDD"),
        mos("XA%sB2" % s, "p", W_RES_BOTTOM, L_RES, "RAB" + s, "TRAb", "VCM", "AVDD"),
        mos("XA%sF2" % s, "p", W_RES_FLIP, L_RES, "RAB" + s, "FLAb", bottom_in, "AVDD"),
        mos("XA%sO2" % s, "p", W_RES_OUT, L_RES, "RAT" + s, "FLAb", out, "AVDD"),
        mos("XB%sT2" % s, "p", W_RES_TOP, L_RES, "RBT" + s, "TRBdb", plate, "AVDD"),
        mos("XB%sB2" % s, "p", W_RES_BOTTOM, L_RES, "RBB" + s, "TRBb", "VCM", "AVDD"),
        mos("XB%sF2" % s, "p", W_RES_FLIP, L_RES, "RBB" + s, "FLBb", bottom_in, "AVDD"),
        mos("XB%sO2" % s, "p", W_RES_OUT, L_RES, "RBT" + s, "FLBb", out, "AVDD"),
        mos("XRS%s2" % s, "p", W_BRST, L_BRST, own_in, "BRSTb", "VCM", "AVDD"),
        mos("XRSO%s2" % s, "p", W_BRST_SHORT, L_BRST, out, "BRSTb", other_out, "AVDD"),
    ]
    boot = qboot("XSW" + s, "VIP" if p else "VIN", plate, "PSt", "PSb")

    # order from the outer end to the middle: the C_DAC1 switches next to the devices on the top plate,
    # which come last, so that the bottom-plate logic's nets stay short
    def inner_last(devices):
        on_plate = [d for d in devices if plate in (d["d"], d["s"])]
        dac = [d for d in devices if d["name"].startswith("XB1") and d not in on_plate]
        return [d for d in devices if d not in on_plate + dac] + dac + on_plate

    return inner_last(boot[0] + nmos), inner_last(boot[1] + pmos), boot[2], boot[3]


def replica(prefix):
    """Replica plates' ties and reset switches, and the clock inverter that drives them."""
    ports = {"REFP": "R63", "REFN": "R57", "CLK": "CK", "DVDD": "DVDD", "VSS": "VSS"}
    net = lambda n: ports.get(n, prefix + "." + n)
    n = lambda name, w, l, d, g, s: mos(prefix + "." + name, "n", w, l, net(d), net(g), net(s), "VSS")
    p = lambda name, w, l, d, g, s: mos(prefix + "." + name, "p", w, l, net(d), net(g), net(s), "DVDD")
    nmos = [
        n("XMBPN", W_REPLICA_TIE, L_REPLICA_TIE, "BP", "DVDD", "REFP"),
        n("XMGPN", W_REPLICA_RST, L_LOGIC, "GP", "CLKB", "REFP"),
        n("XMIN", W_CLKINV_N, L_LOGIC, "CLKB", "CLK", "VSS"),
        n("XMGNN", W_REPLICA_RST, L_LOGIC, "GN", "CLKB", "REFN"),
        n("XMBNN", W_REPLICA_TIE, L_REPLICA_TIE, "BN", "DVDD", "REFN"),
    ]
    pmos = [
        p("XMBPP", W_REPLICA_TIE, L_REPLICA_TIE, "BP", "VSS", "REFP"),
        p("XMGPP", W_REPLICA_RST, L_LOGIC, "GP", "CLK", "REFP"),
        p("XMIP", W_CLKINV_P, L_LOGIC, "CLKB", "CLK", "DVDD"),
        p("XMGNP", W_REPLICA_RST, L_LOGIC, "GN", "CLK", "REFN"),
        p("XMBNP", W_REPLICA_TIE, L_REPLICA_TIE, "BN", "VSS", "REFN"),
    ]
    caps = [(net("GP"), net("BP")), (net("GN"), net("BN"))]
    return nmos, pmos, caps


def block_devices():
    """The comparator block's rows from the bottom, in its own net names.

    Each row is (name, upside down, pairs from the outer end inwards, middle group, tap net). The second
    device of a pair is drawn as the mirror image of the first. The logic rows stand in columns whose
    NMOS and PMOS share their gate net, so both gates meet on one track."""
    def n(name, w, l, d, g, s, ng=None):
        return dict(mos(name, "n", w, l, d, g, s, "VSS"), ng=ng)

    def p(name, w, l, d, g, s, ng=None):
        return dict(mos(name, "p", w, l, d, g, s, "DVDD"), ng=ng)

    logic_nmos = [
        (n("XMS4", W_SR, L_LOGIC, "Q", "QB", "NS1"), n("XMS8", W_SR, L_LOGIC, "QB", "Q", "NS2")),
        (n("XMS3", W_SR, L_LOGIC, "NS1", "SLB", "VSS"), n("XMS7", W_SR, L_LOGIC, "NS2", "SRB", "VSS")),
        (n("XMB6", W_OUTINV2_N, L_LOGIC, "SLB", "SL", "VSS"), n("XMB8", W_OUTINV2_N, L_LOGIC, "SRB", "SR", "VSS")),
        (n("XMB2", W_OUTINV1_N, L_LOGIC, "SL", "OL", "VSS"), n("XMB4", W_OUTINV1_N, L_LOGIC, "SR", "OR", "VSS")),
    ]
    done_nmos = [
        n("XMD5", W_DONE_N, L_LOGIC, "DN1", "SLB", "ND1"),
        n("XMD6", W_DONE_N, L_LOGIC, "DN1", "QB", "ND1"),
        n("XMD10", W_DONE2_N, L_LOGIC, "DN2", "DN1", "VSS"),
        n("XMD12", W_DONE3_N, L_LOGIC, "DONE", "DN2", "VSS"),
        n("XMD8", W_DONE_N, L_LOGIC, "ND1", "Q", "VSS"),
        n("XMD7", W_DONE_N, L_LOGIC, "ND1", "SRB", "VSS"),
    ]
    logic_pmos = [
        (p("XMS2", W_SR, L_LOGIC, "Q", "QB", "DVDD"), p("XMS6", W_SR, L_LOGIC, "QB", "Q", "DVDD")),
        (p("XMS1", W_SR, L_LOGIC, "Q", "SLB", "DVDD"), p("XMS5", W_SR, L_LOGIC, "QB", "SRB", "DVDD")),
        (p("XMB5", W_OUTINV2_P, L_LOGIC, "SLB", "SL", "DVDD"), p("XMB7", W_OUTINV2_P, L_LOGIC, "SRB", "SR", "DVDD")),
        (p("XMB1", W_OUTINV1_P, L_LOGIC, "SL", "OL", "DVDD"), p("XMB3", W_OUTINV1_P, L_LOGIC, "SR", "OR", "DVDD")),
    ]
    done_pmos = [
        p("XMD1", W_DONE_P, L_LOGIC, "DN1", "SLB", "PD1"),
        p("XMD2", W_DONE_P, L_LOGIC, "PD1", "QB", "DVDD"),
        p("XMD9", W_DONE2_P, L_LOGIC, "DN2", "DN1", "DVDD"),
        p("XMD11", W_DONE3_P, L_LOGIC, "DONE", "DN2", "DVDD"),
        p("XMD4", W_DONE_P, L_LOGIC, "PD2", "Q", "DVDD"),
        p("XMD3", W_DONE_P, L_LOGIC, "DN1", "SRB", "PD2"),
    ]
    strongarm_pmos = [
        (p("XM9", W_RESET_INT, L_RESET, "DL", "CLK", "DVDD"), p("XM10", W_RESET_INT, L_RESET, "DR", "CLK", "DVDD")),
        (p("XM7", W_RESET_OUT, L_RESET, "OL", "CLK", "DVDD"), p("XM8", W_RESET_OUT, L_RESET, "OR", "CLK", "DVDD")),
        (p("XM5", W_LATCH_P, L_LATCH, "OL", "OR", "DVDD", NG_LATCH_P),
         p("XM6", W_LATCH_P, L_LATCH, "OR", "OL", "DVDD", NG_LATCH_P)),
    ]
    latch_nmos = [
        (n("XM3", W_LATCH_N, L_LATCH, "OL", "OR", "DL", NG_LATCH_N), n("XM4", W_LATCH_N, L_LATCH, "OR", "OL", "DR", NG_LATCH_N)),
    ]
    quad = [
        (n("XM1", W_INPUT, L_INPUT, "DL", "INP", "TL", NG_INPUT), n("XM2", W_INPUT, L_INPUT, "DR", "INN", "TL", NG_INPUT)),
        (n("XM1R", W_INPUT, L_INPUT, "DL", "GN", "TL", NG_INPUT), n("XM2R", W_INPUT, L_INPUT, "DR", "GP", "TL", NG_INPUT)),
    ]
    return [
        ("logic nmos", True, logic_nmos, done_nmos, "VSS"),
        ("logic pmos", False, logic_pmos, done_pmos, "DVDD"),
        ("strongarm pmos", False, strongarm_pmos, [p("XM11", W_RESET_INT, L_RESET, "TL", "CLK", "DVDD", 2)], "DVDD"),
        ("latch nmos", False, latch_nmos, [n("XMT", W_TAIL, L_TAIL, "TL", "CLK", "VSS", 2)], "VSS"),
        ("input quad", True, quad, [], "VSS"),
    ]


# stdcells: (instance, cell, {pin: net}) in the order placed
LOGIC = [
    ("XDPS1", "sg13g2_inv_2", dict(Y="PSb", A="PS")),
    ("XDPS2", "sg13g2_inv_2", dict(Y="PSt", A="PSb")),
    ("XDTA1", "sg13g2_inv_2", dict(Y="TRAb", A="TRA")),
    ("XDTA2", "sg13g2_inv_2", dict(Y="TRAt", A="TRAb")),
    ("XDTA3", "sg13g2_dlygate4sd3_1", dict(X="TRAd", A="TRA")),
    ("XDTA4", "sg13g2_inv_1", dict(Y="TRAdb", A="TRAd")),
    ("XDTA5", "sg13g2_inv_1", dict(Y="TRAdt", A="TRAdb")),
    ("XDFA1", "sg13g2_inv_1", dict(Y="FLAb", A="FLA")),
    ("XDFA2", "sg13g2_inv_1", dict(Y="FLAt", A="FLAb")),
    ("XDBR1", "sg13g2_inv_1", dict(Y="BRSTb", A="BRST")),
    ("XDBR2", "sg13g2_inv_1", dict(Y="BRSTt", A="BRSTb")),
    ("XDN", "sg13g2_and2_1", dict(X="DONE", A="DONEH", B="DONEL")),
    ("XPTB", "sg13g2_inv_1", dict(Y="PTB", A="PT")),
    ("XRL", "sg13g2_o21ai_1", dict(Y="RESN", A1="DONE", A2="RES", B1="PTB")),
    ("XRI", "sg13g2_inv_1", dict(Y="RES", A="RESN")),
    ("XUP", "sg13g2_and2_1", dict(X="up", A="QH", B="QLB")),
    ("XDW", "sg13g2_and2_1", dict(X="dn", A="QL", B="QHB")),
    ("XEP", "sg13g2_a22oi_1", dict(Y="EPN", A1="PT", A2="up", B1="RES", B2="dn")),
    ("XEN", "sg13g2_a22oi_1", dict(Y="ENN", A1="PT", A2="dn", B1="RES", B2="up")),
    ("XEPI", "sg13g2_inv_1", dict(Y="EP", A="EPN")),
    ("XENI", "sg13g2_inv_1", dict(Y="EN", A="ENN")),
    ("XEZ", "sg13g2_and2_1", dict(X="EZ", A="EPN", B="ENN")),
    ("XEZB", "sg13g2_nand2_1", dict(Y="EZB", A="EPN", B="ENN")),
    ("XDFB1", "sg13g2_inv_1", dict(Y="FLBb", A="FLB")),
    ("XDFB2", "sg13g2_inv_1", dict(Y="FLBt", A="FLBb")),
    ("XDTB3", "sg13g2_dlygate4sd3_1", dict(X="TRBd", A="TRB")),
    ("XDTB4", "sg13g2_inv_1", dict(Y="TRBdb", A="TRBd")),
    ("XDTB5", "sg13g2_inv_1", dict(Y="TRBdt", A="TRBdb")),
    ("XDTB1", "sg13g2_inv_2", dict(Y="TRBb", A="TRB")),
    ("XDTB2", "sg13g2_inv_2", dict(Y="TRBt", A="TRBb")),
]

# stdcell widths and the via positions chosen on each pin
STDCELL = {
    "sg13g2_inv_1": (1.44, {"A": (0.46, 1.685), "Y": (0.97, 2.4)}),
    "sg13g2_inv_2": (1.92, {"A": (0.445, 1.685), "Y": (1.35, 1.685)}),
    "sg13g2_and2_1": (2.4, {"A": (0.44, 0.68), "B": (0.975, 1.65), "X": (2.025, 2.65)}),
    "sg13g2_o21ai_1": (2.4, {"A1": (0.42, 1.72), "A2": (0.93, 1.72), "B1": (1.44, 1.72), "Y": (1.975, 0.9)}),
    "sg13g2_a22oi_1": (2.88, {"A1": (0.405, 1.81), "B1": (0.93, 2.02), "Y": (1.455, 2.6),
                              "B2": (1.97, 2.1), "A2": (2.495, 1.7)}),
    "sg13g2_nand2_1": (1.92, {"B": (0.435, 1.685), "Y": (0.96, 2.6), "A": (1.48, 1.685)}),
    "sg13g2_dlygate4sd3_1": (4.32, {"A": (0.6, 1.745), "X": (3.84, 2.6)}),
}
STDCELL_HEIGHT = 3.78
# the logic row stands above the comparators and takes their outputs from below
FROM_COMPARATORS = ("QH", "QHB", "QL", "QLB", "DONEH", "DONEL")


# rows: items are drawn once the row's base is known; pins are (net, x, y above base, "up"/"down")
# A row drawn upside down has its gate straps above the active and takes its sources and drains down.
class Row:
    def __init__(self, name, flipped=False):
        self.name = name
        self.flipped = flipped
        self.items = []
        self.pins = []
        self.wells = []
        self.height = 0.0
        self.bottom = 0.0

    def pin(self, net, x, y, direction):
        self.pins.append((net, snap(x), snap(y), direction))


def fingers(device):
    return device.get("ng") or max(1, math.ceil(device["w"] / FINGER_MAX - 1e-9))


def mos_width(device):
    return fingers(device) * (device["l"] + 0.38) + 0.3


def add_mos(row, device, x, flip=False, lift=0.0, mirror=False, both=False):
    """One PCell device; its gates are strapped in poly beyond the active and contacted at one end.

    flip exchanges source and drain; mirror draws the mirror image of the unmirrored device; both
    contacts the strap at both ends, for a device on an axis of symmetry."""
    w, l, ng = device["w"], device["l"], fingers(device)
    h = w / ng
    pitch = l + 0.38
    gates = [x + 0.34 + l / 2 + k * pitch for k in range(ng)]
    stripes = [x + 0.15 + k * pitch for k in range(ng + 1)]
    if mirror:
        flip = ng % 2 == 1
    left, right = (device["s"], device["d"]) if flip else (device["d"], device["s"])
    contacts = [gates[0], gates[-1]] if both else [gates[-1] if mirror else gates[0]]
    cell = pcell("nmos" if device["kind"] == "n" else "pmos", w=fmt(w), l=fmt(l), ng=str(ng))
    pad_w = max(0.3, l)
    sign = -1 if row.flipped else 1
    # strap, contact and stripe vias measured from the active's edge that faces each
    strap_edge = h if row.flipped else 0.0
    via_y = PAD / 2 if row.flipped else h - PAD / 2

    def draw(base, cell=cell):
        y0 = base + lift
        if row.flipped:
            place(cell, x, y0 + h, mirror=True)
        else:
            place(cell, x, y0)
        edge = y0 + strap_edge
        for gate_x in gates:
            rect("GatPoly", gate_x - l / 2, edge - sign * 0.3, gate_x + l / 2, edge - sign * 0.1)
        rect("GatPoly", gates[0] - pad_w / 2, edge - sign * 0.55, gates[-1] + pad_w / 2, edge - sign * 0.25)
        for contact in contacts:
            square("Cont", contact, edge - sign * 0.4, 0.16)
            via("Via1", "Metal1", "Metal2", contact, edge - sign * 0.4, "isolated")
        if both:
            for name in ("Metal1", "Metal2"):
                rect(name, contacts[0], edge - sign * 0.4 - 0.145, contacts[-1], edge - sign * 0.4 + 0.145)
        for stripe_x in stripes:
            via("Via1", "Metal1", "Metal2", stripe_x, y0 + via_y)

    row.items.append(draw)
    out, into = ("down", "up") if row.flipped else ("up", "down")
    for k, stripe_x in enumerate(stripes):
        row.pin(left if k % 2 == 0 else right, stripe_x, lift + via_y, out)
    for contact in contacts:
        row.pin(device["g"], contact, lift + strap_edge - sign * 0.4, into)
    if row.flipped:
        row.height = max(row.height, lift + h + 0.55)
        row.bottom = min(row.bottom, lift)
    else:
        row.height = max(row.height, lift + h)
        row.bottom = min(row.bottom, lift - 0.55)


def add_tap(row, x, net, p_type, lift=0.0):
    def draw(base):
        y0 = base + lift
        rect("Activ", x, y0, x + TAP, y0 + TAP)
        if p_type:
            rect("pSD", x - 0.1, y0 - 0.1, x + TAP + 0.1, y0 + TAP + 0.1)
        square("Cont", x + TAP / 2, y0 + TAP / 2, 0.16)
        via("Via1", "Metal1", "Metal2", x + TAP / 2, y0 + TAP / 2, "isolated")

    row.items.append(draw)
    row.pin(net, x + TAP / 2, lift + TAP / 2, "down" if row.flipped else "up")
    row.height = max(row.height, lift + TAP)


def add_well(row, x0, x1):
    row.wells.append((x0 - WELL_MARGIN, x1 + WELL_MARGIN))


def mos_run(row, devices, x, flip=False, tap=None, p_type=False, lift=0.0):
    """Places devices left to right from x with taps of net tap between them; returns the end x."""
    since_tap = TAP_EVERY
    group = []

    # one pSD over each group of PMOS between taps, so that neighbours do not leave pSD gaps
    def flush():
        if group:
            x0, x1, h = group[0][0], group[-1][1], max(g[2] for g in group)
            row.items.append(lambda base: rect("pSD", x0 - 0.18, base + lift - 0.3, x1 + 0.18, base + lift + h + 0.3))
            group.clear()

    for device in devices:
        if tap and since_tap >= TAP_EVERY:
            flush()
            add_tap(row, x, tap, p_type, lift)
            x += TAP + DEVICE_GAP + 0.15
            since_tap = 0.0
        add_mos(row, device, x, flip, lift)
        if device["kind"] == "p":
            group.append((x, x + mos_width(device), device["w"] / fingers(device)))
        step = mos_width(device) + DEVICE_GAP
        x += step
        since_tap += step
    flush()
    if tap:
        add_tap(row, x, tap, p_type, lift)
        x += TAP + DEVICE_GAP
    return x


def mirrored(row, left, right, center_gap, start, **kwargs):
    """Left devices from start; right devices in reverse order and flipped, mirrored about the middle."""
    width = mos_run(Row("probe"), left, 0.0, **kwargs)
    x_mid = start + width + center_gap / 2
    end_left = mos_run(row, left, start, **kwargs)
    width_right = mos_run(Row("probe"), list(reversed(right)), 0.0, flip=True, **kwargs)
    mos_run(row, list(reversed(right)), x_mid + center_gap / 2 + (width - width_right), flip=True, **kwargs)
    return end_left, x_mid


# comparator block: each comparator is drawn once as its own cell with local channels, and only its ports
# leave it; CL's block is the mirror image of CH's
def block_row(name, flipped, pairs, middle, tap):
    """Devices about x = 0: the middle group centred, each pair mirrored, a tap at each end."""
    row = Row(name, flipped)
    p_type = tap == "VSS"
    if middle:
        x = -(sum(mos_width(d) for d in middle) + DEVICE_GAP * (len(middle) - 1)) / 2
        edge = x - DEVICE_GAP
        for device in middle:
            add_mos(row, device, x, both=len(middle) == 1)
            x += mos_width(device) + DEVICE_GAP
    else:
        edge = -DEVICE_GAP / 2
    for left, right in reversed(pairs):
        x = edge - mos_width(left)
        add_mos(row, left, x)
        add_mos(row, right, -x - mos_width(right), mirror=True)
        edge = x - DEVICE_GAP
    x_tap = edge - 0.15 - TAP
    add_tap(row, x_tap, tap, p_type)
    add_tap(row, -x_tap - TAP, tap, p_type)
    if not p_type:
        devices = [d for pair in pairs for d in pair] + middle
        h = max(d["w"] / fingers(d) for d in devices)
        x0 = x_tap + TAP + 0.15 + DEVICE_GAP
        row.items.append(lambda base: rect("pSD", x0 - 0.18, base - 0.3, -x0 + 0.18, base + h + 0.3))
    row.half_width = -x_tap + WELL_MARGIN
    return row


def block_routing(rows, merged, exits):
    """Local channels of the block: channel c lies below row c, its lower half takes row c-1's "up" pins and
    its upper half row c's "down" pins (one set of tracks where c is in merged). Nets in several halves
    get a Metal4 column; a port in exits leaves by its column at the block's top or bottom edge. The top
    row's "up" pins are ports and are returned as they are."""
    count = len(rows)
    halves = [{} for _ in range(2 * count)]
    direct = []
    for k, row in enumerate(rows):
        for net, x, y, direction in row.pins:
            if direction == "up" and k + 1 == count:
                direct.append((net, x, y))
                continue
            c = k + 1 if direction == "up" else k
            index = 2 * c + 1 if (direction == "down" or c in merged) else 2 * c
            halves[index].setdefault(net, []).append(x)

    # stubs within one half keep their pitch; in a shared channel, stubs that meet come from one net
    for index, half in enumerate(halves):
        points = sorted((x, net) for net, xs in half.items() for x in xs)
        for (xa, na), (xb, nb) in zip(points, points[1:]):
            assert xb - xa >= STUB_PITCH - 1e-6 or (na == nb and xb - xa < 1e-6), ("block stubs", index, na, xa, nb, xb)

    # columns: mirror pairs take mirrored columns, the tail node and DONE the axis, and the clock and the
    # supplies a mirrored pair of their own, so that both halves of the StrongARM see the same columns
    spans = {}
    for index, half in enumerate(halves):
        for net in half:
            spans.setdefault(net, set()).add(index)
    for net, side_name in exits.items():
        if net in spans:
            spans[net].add(2 * count if side_name == "up" else -1)
    columns = {}
    used = []  # (x, lo, hi, half width, net)

    def clear(x, lo, hi, half_w, net):
        quiet = net in BLOCK_QUIET
        return all(abs(x - ox) >= half_w + ow + TRUNK_SPACE
                   + (QUIET_SPACE if quiet != (on in BLOCK_QUIET) or {net, on} in BLOCK_APART else 0.0)
                   or hi < olo or lo > ohi for ox, olo, ohi, ow, on in used)

    def pin_clear(net, x):
        # a column that leaves at the top keeps the stub pitch from the top row's ports
        return exits.get(net) != "up" or all(abs(x - px) >= STUB_PITCH or (n == net and abs(x - px) < 1e-6)
                                             for n, px, _ in direct)

    edge = max(row.half_width for row in rows) + TRUNK_SPACE
    order = sorted((n for n in spans if len(spans[n]) > 1),
                   key=lambda n: (n not in BLOCK_AXIS, n not in BLOCK_QUIET, n not in BLOCK_SPLIT, n in SUPPLIES, n))
    for net in order:
        if net in columns:
            continue
        lo, hi = min(spans[net]), max(spans[net])
        xs = [x for index in spans[net] if 0 <= index < len(halves) for x in halves[index].get(net, [])]
        half_w = max(width_of(net), PAD) / 2
        partner = MIRROR.get(net) if MIRROR.get(net) in spans and len(spans[MIRROR.get(net)]) > 1 else None
        mirrored = partner or net in BLOCK_SPLIT
        center = snap(sum(xs) / len(xs))
        if net in BLOCK_AXIS:
            center = 0.0
        elif net in SUPPLIES:
            center = max(abs(x) for x in xs)
        elif net in BLOCK_EDGE:
            center = -edge if (partner and net < partner) or not partner else edge
        elif mirrored:
            center = -abs(center) if (partner and net < partner) or not partner else abs(center)
        for step in range(4000):
            x = snap(center + (step // 2 + 1) * GRID * 2 * (1 if step % 2 else -1)) if step else center
            if mirrored and (abs(x) < half_w + TRUNK_SPACE / 2 or not clear(-x, lo, hi, half_w, net)
                             or not pin_clear(partner or net, -x)):
                continue
            if pin_clear(net, x) and clear(x, lo, hi, half_w, net):
                break
        else:
            raise RuntimeError("no block column for " + net)
        columns[net] = [x]
        used.append((x, lo, hi, half_w, net))
        if partner:
            columns[partner] = [-x]
        elif mirrored:
            columns[net].append(-x)
        if mirrored:
            used.append((-x, lo, hi, half_w, partner or net))

    # tracks: each half's lanes, a mirror pair in one lane where both fit
    lanes_of = []
    crossings = {}
    for index, half in enumerate(halves):
        half_spans = {}
        for net, xs in half.items():
            xs = xs + columns.get(net, [])
            x0, x1 = min(xs) - PAD / 2, max(xs) + PAD / 2
            if x1 - x0 < TRACK_MIN:
                x0, x1 = (x0 + x1) / 2 - TRACK_MIN / 2, (x0 + x1) / 2 + TRACK_MIN / 2
            half_spans[net] = (x0, x1)
        lanes = []  # each: [width, [(net, x0, x1)], 0 lowest, 1 between, 2 highest]

        def fits(lane, x0, x1):
            return all(x1 + TRACK_SPACE + 0.1 <= a or b + TRACK_SPACE + 0.1 <= x0 for _, a, b in lane[1])

        for net in sorted(half_spans, key=lambda n: half_spans[n][0] - half_spans[n][1]):
            if any(net == n for lane in lanes for n, _, _ in lane[1]):
                continue
            group = [net] + ([MIRROR[net]] if MIRROR.get(net) in half_spans else [])
            # A pair that cannot share a lane takes the half's lowest and highest lanes, so that both see
            # the same lanes between them, and the lane nearer the row in turns, half by half.
            if len(group) == 2 and not fits([0, [(group[0], *half_spans[group[0]])]], *half_spans[group[1]]):
                crossings[min(group)] = crossings.get(min(group), 0) + 1
                if crossings[min(group)] % 2:
                    group.reverse()
                lanes.append([width_of(group[0]), [(group[0], *half_spans[group[0]])], 0])
                lanes.append([width_of(group[1]), [(group[1], *half_spans[group[1]])], 2])
                continue
            for lane in lanes:
                trial = [lane[0], list(lane[1])]
                ok = lane[2] == 1
                for g in group:
                    if fits(trial, *half_spans[g]):
                        trial[1].append((g, *half_spans[g]))
                    else:
                        ok = False
                if ok:
                    lane[1] = trial[1]
                    lane[0] = max([lane[0]] + [width_of(g) for g in group])
                    break
            else:
                lane = [max(width_of(g) for g in group), [], 1]
                for g in group:
                    if fits(lane, *half_spans[g]):
                        lane[1].append((g, *half_spans[g]))
                    else:
                        lanes.append([width_of(g), [(g, *half_spans[g])], 1])
                lanes.append(lane)
        lanes_of.append(sorted(lanes, key=lambda lane: lane[2]))

    # heights: an exit lane at each edge, then each channel below its row
    exit_y = {"down": 0.35}
    track = {}
    bases = []
    y = 0.85
    for k, row in enumerate(rows):
        for index in (2 * k, 2 * k + 1):
            for width, members, _ in lanes_of[index]:
                h = max(width, PAD)
                for net, x0, x1 in members:
                    track[(index, net)] = (y + h / 2, x0, x1, width)
                y += h + TRACK_SPACE
        base = y - TRACK_SPACE + BLOCK_CLEAR - row.bottom
        bases.append(base)
        y = base + row.height + BLOCK_CLEAR
    exit_y["up"] = bases[-1] + rows[-1].height + 0.45
    height = exit_y["up"] + 0.35

    def draw():
        for k, row in enumerate(rows):
            for item in row.items:
                item(bases[k])
        for (index, net), (ty, x0, x1, width) in track.items():
            rect("Metal3", x0, ty - width / 2, x1, ty + width / 2)
        for k, row in enumerate(rows):
            for net, x, y, direction in row.pins:
                if direction == "up" and k + 1 == count:
                    continue
                c = k + 1 if direction == "up" else k
                index = 2 * c + 1 if (direction == "down" or c in merged) else 2 * c
                ty = track[(index, net)][0]
                py = bases[k] + y
                rect("Metal2", x - 0.1, min(py, ty), x + 0.1, max(py, ty))
                via("Via2", "Metal2", "Metal3", x, ty)
        for net, xs in columns.items():
            ys = [track[(index, net)][0] for index in spans[net] if (index, net) in track]
            ys += [exit_y[d] for n, d in exits.items() if n == net]
            w = max(width_of(net), PAD)
            for x in xs:
                rect("Metal4", x - w / 2, min(ys) - PAD / 2, x + w / 2, max(ys) + PAD / 2)
                for index in spans[net]:
                    if (index, net) in track:
                        via("Via3", "Metal3", "Metal4", x, track[(index, net)][0])
                if net in exits:
                    ey = exit_y[exits[net]]
                    via("Via3", "Metal3", "Metal4", x, ey)
                    square("Metal3", x, ey, 0.4)
                    via("Via2", "Metal2", "Metal3", x, ey)

    if os.environ.get("QCORE_BLOCK"):
        for net in sorted(spans):
            m3 = sum(x1 - x0 for (index, n), (ty, x0, x1, w) in track.items() if n == net)
            ys = [track[(index, net)][0] for index in spans[net] if (index, net) in track]
            ys += [exit_y[d] for n, d in exits.items() if n == net]
            m4 = (max(ys) - min(ys)) * len(columns.get(net, []))
            m2 = 0.0
            for k, row in enumerate(rows):
                for n, x, y, direction in row.pins:
                    if n == net and not (direction == "up" and k + 1 == count):
                        c = k + 1 if direction == "up" else k
                        index = 2 * c + 1 if (direction == "down" or c in merged) else 2 * c
                        m2 += abs(bases[k] + y - track[(index, net)][0])
            print("block %-5s halves %-18s M3 %5.1f  M4 %5.1f  M2 %5.1f um" % (net, sorted(spans[net]), m3, m4, m2))
        print("block rows at", ["%.2f" % b for b in bases], "height %.2f" % height)
        print("block columns", " ".join("%s%s" % (n, ["%.2f" % x for x in xs]) for n, xs in sorted(columns.items(), key=lambda c: c[1][0])))

    # an exit straight above a port of its own net is reached by that port's stub
    ports = [(net, x, bases[-1] + y, "up") for net, x, y in direct]
    ports += [(net, x, exit_y[d], d) for net, d in exits.items() for x in columns.get(net, [])
              if d == "down" or (net, x) not in [(n, px) for n, px, _ in direct]]
    return draw, bases, height, ports, columns


def comparator_block():
    rows_spec = block_devices()
    block_rows = [block_row(*spec) for spec in rows_spec]
    # the logic columns' gates share channel 1
    draw, bases, height, ports, columns = block_routing(
        block_rows, merged={1}, exits=dict(Q="up", QB="up", DONE="down", DVDD="down", VSS="down", CLK="down"))
    cell = layout.create_cell("comparator")
    global canvas
    canvas = cell
    draw()
    # one DVDD well over the logic PMOS and the StrongARM PMOS, and the channel between them
    half_width = max(block_rows[1].half_width, block_rows[2].half_width)
    active = max(d["w"] / fingers(d) for pair in rows_spec[2][2] for d in pair)
    rect("NWell", -half_width, bases[1] - WELL_MARGIN, half_width, bases[2] + active + WELL_MARGIN)
    canvas = top
    width = 2 * max([row.half_width for row in block_rows] + [abs(x) + PAD for xs in columns.values() for x in xs])
    return cell, width, height, ports


BLOCK, BLOCK_WIDTH, BLOCK_HEIGHT, BLOCK_PORTS = comparator_block()


# array switches and boot switches: P side left, N side right
nmos_p, pmos_p, boot_pmos_p, boot_cap_p = side(True)
nmos_n, pmos_n, boot_pmos_n, boot_cap_n = side(False)
replica_nmos_h, replica_pmos_h, caps_h = replica("XCH")
replica_nmos_l, replica_pmos_l, caps_l = replica("XCL")
NETS_H = dict(INP="TP", INN="TN", CLK="CK", Q="QH", QB="QHB", DONE="DONEH", DVDD="DVDD", VSS="VSS")
NETS_L = dict(INP="TN", INN="TP", CLK="CK", Q="QL", QB="QLB", DONE="DONEL", DVDD="DVDD", VSS="VSS")

X0 = 4.0
SIDE_WIDTH = CAP_BOOT + CAP_GAP_X + 2 * CAP_REPLICA + CAP_GAP_X
ARRAY_COLUMNS, ARRAY_ROWS = 8, 4
CENTER = X0 + SIDE_WIDTH + CAP_GAP_X + ARRAY_COLUMNS / 2 * (CAP_UNIT + CAP_GAP_X) - CAP_GAP_X / 2


def logic_row(x0):
    row = Row("logic")
    x = x0
    for instance, cell_name, nets in LOGIC:
        width, vias = STDCELL[cell_name]
        cell = layout.cell(cell_name)
        row.items.append(lambda base, cell=cell, x=x: place(cell, x, base))
        for pin_name, (px, py) in vias.items():
            row.pin(nets[pin_name], x + px, py, "down" if nets[pin_name] in FROM_COMPARATORS else "up")
            row.items.append(lambda base, px=x + px, py=py: via("Via1", "Metal1", "Metal2", px, base + py, False))
        x += width

    def rails(base):
        rect("Metal1", x0 - 1.6, base - 0.22, x0, base + 0.22)
        rect("Metal1", x0 - 1.6, base + STDCELL_HEIGHT - 0.22, x0, base + STDCELL_HEIGHT + 0.22)
        via("Via1", "Metal1", "Metal2", x0 - 1.2, base, False)
        via("Via1", "Metal1", "Metal2", x0 - 0.6, base + STDCELL_HEIGHT, False)

    row.items.append(rails)
    row.pin("VSS", x0 - 1.2, 0.0, "up")
    row.pin("DVDD", x0 - 0.6, STDCELL_HEIGHT, "up")
    row.height = STDCELL_HEIGHT + 0.22
    row.bottom = -0.22
    return row, (x0 + x) / 2


def ladder_row(x0):
    """Threshold ladder, the outer legs in two straight halves each."""
    row = Row("ladder")
    half_l = LADDER_OUTER_L / 2
    resistors = [
        ("VREFP", "RL1M", half_l, x0 + 1.0, 0.0),
        ("RL1M", "R63", half_l, x0 + 2.0, 2.0),
        ("R63", "R57", LADDER_INNER_L, x0 + 1.0 + half_l + 5.0, 0.0),
        ("R57", "RL3M", half_l, x0 + 3.0, 4.0),
        ("RL3M", "VREFN", half_l, x0 + 4.0, 6.0),
    ]
    for a, b, length, rx, ry in resistors:
        cell = pcell("rppd", w=fmt(LADDER_W), l=fmt(length), b="0")

        def draw(base, cell=cell, rx=rx, ry=ry, length=length):
            place(cell, rx, base + ry + LADDER_W, rotation=3)
            via("Via1", "Metal1", "Metal2", rx - 0.28, base + ry + LADDER_W / 2, False)
            via("Via1", "Metal1", "Metal2", rx + length + 0.28, base + ry + LADDER_W / 2, False)

        row.items.append(draw)
        row.pin(a, rx - 0.28, ry + LADDER_W / 2, "up")
        row.pin(b, rx + length + 0.28, ry + LADDER_W / 2, "up")
    row.height = 7.0 + 0.61
    row.bottom = -0.61
    return row, x0 + (1.0 + half_l + 5.0 + LADDER_INNER_L) / 2


def comparator_row(x0):
    """Replica devices outside, CH's block and CL's mirrored block in the middle; the replica devices stand
    at the top of the row, next to the quad's gates and the channel to their plates."""
    row = Row("comparators")
    lift = BLOCK_HEIGHT - 0.3 - max(d["w"] for d in replica_pmos_h + replica_nmos_h)
    x = mos_run(row, replica_pmos_h, x0, tap="DVDD", lift=lift)
    add_well(row, x0, x - DEVICE_GAP)
    x = mos_run(row, replica_nmos_h, x + WELL_SPACE + 2 * WELL_MARGIN, tap="VSS", p_type=True, lift=lift)
    x_high = x - DEVICE_GAP + REPLICA_GAP + BLOCK_WIDTH / 2
    middle = x_high + (BLOCK_WIDTH + BLOCK_GAP) / 2
    x_low = 2 * middle - x_high
    row.items.append(lambda base: place(BLOCK, x_high, base))
    row.items.append(lambda base: place(BLOCK, x_low, base, rotation=2, mirror=True))
    for (prefix, names, sign, x_block) in (("XCH", NETS_H, 1, x_high), ("XCL", NETS_L, -1, x_low)):
        for net, x_pin, y_pin, direction in BLOCK_PORTS:
            row.pin(names.get(net, prefix + "." + net), x_block + sign * x_pin, y_pin, direction)
    x = x_low + BLOCK_WIDTH / 2 + REPLICA_GAP
    x = mos_run(row, list(reversed(replica_nmos_l)), x, flip=True, tap="VSS", p_type=True, lift=lift)
    start = x - DEVICE_GAP + WELL_SPACE + 2 * WELL_MARGIN
    x = mos_run(row, list(reversed(replica_pmos_l)), start, flip=True, tap="DVDD", lift=lift)
    add_well(row, start, x - DEVICE_GAP)
    row.height = max(row.height, BLOCK_HEIGHT)
    row.bottom = 0.0
    row.blocks = (x_high, x_low)
    return row, middle


def switch_nmos_row(x0):
    row = Row("switch nmos")
    _, middle = mirrored(row, nmos_p, nmos_n, 1.0, x0, tap="VSS", p_type=True)
    return row, middle


def switch_pmos_row(x0):
    """Array PMOS in one AVDD well, each boot switch's own well outside it."""
    row = Row("switch pmos")
    x = mos_run(row, boot_pmos_p, x0, tap=boot_cap_p[0])
    add_well(row, x0, x - DEVICE_GAP)
    avdd_start = x + WELL_SPACE + 2 * WELL_MARGIN
    left_end, middle = mirrored(row, pmos_p, pmos_n, 1.0, avdd_start, tap="AVDD")
    avdd_end = avdd_start + 2 * (left_end - avdd_start) + 1.0
    add_well(row, avdd_start, avdd_end - DEVICE_GAP)
    boot_start = avdd_end + WELL_SPACE + 2 * WELL_MARGIN
    x = mos_run(row, list(reversed(boot_pmos_n)), boot_start, flip=True, tap=boot_cap_n[0])
    add_well(row, boot_start, x - DEVICE_GAP)
    return row, middle


# rows from the bottom, each centred under the array
rows = []
for build in (ladder_row, comparator_row, logic_row, switch_nmos_row, switch_pmos_row):
    _, middle = build(0.0)
    rows.append(build(snap(CENTER - middle))[0])

# capacitor region: pins come down on Metal4 from each cap's lower edge
cap_items = []
cap_pins = []


def add_cap(x, y, w, l, top_net, bottom_net, bottom_offset, top_offset):
    """MIM lower left at (x, y) above the region's base; both pins end below the cap."""
    cell = pcell("cmim", w=fmt(w), l=fmt(l))
    island_y = -1.25

    def draw(base):
        yb = base + y
        place(cell, x, yb)
        via("Via4", "Metal4", "Metal5", x + bottom_offset, yb - 0.3)
        tx = x + top_offset
        square("Metal5", tx, yb + island_y, 0.8)
        square("TopVia1", tx, yb + island_y, 0.42)
        rect("TopMetal1", tx - 0.82, yb + island_y - 0.63, tx + 0.82, yb + 0.9)
        via("Via4", "Metal4", "Metal5", tx, yb + island_y)

    assert 0.32 + 0.82 <= top_offset <= w - 0.32 - 0.82, ("top tab past its plate", top_net)
    cap_items.append(draw)
    cap_pins.append((bottom_net, snap(x + bottom_offset), snap(y - 0.3)))
    cap_pins.append((top_net, snap(x + top_offset), snap(y + island_y)))


CAP_PITCH_X = CAP_UNIT + CAP_GAP_X
CAP_PITCH_Y = CAP_UNIT + CAP_GAP_Y
CAP_BASE = 2.6

# side blocks: boot cap, ladder cap and the comparator's replica plates above the ladder cap
# The replica pins pass under the ladder cap, whose lower plate is VSS; the boot cap swings rail to rail
# and is kept where no other pin passes under it.
replica_y = CAP_BASE + CAP_LADDER + CAP_GAP_Y
ladder_x = CAP_BOOT + CAP_GAP_X
SIDE_BLOCK = [
    (0.0, CAP_BASE, CAP_BOOT, 0, 1.0, 2.2),
    (ladder_x, CAP_BASE, CAP_LADDER, 1, 1.0, 3.0),
    (ladder_x, replica_y, CAP_REPLICA, 2, 5.0, 6.2),
    (ladder_x + CAP_REPLICA + CAP_GAP_X, replica_y, CAP_REPLICA, 3, 1.0, 2.2),
]
side_nets_p = [boot_cap_p, ("R63", "VSS"), caps_h[0], caps_h[1]]
side_nets_n = [boot_cap_n, ("R57", "VSS"), caps_l[0], caps_l[1]]
for x_rel, y, side_len, which, bottom_offset, top_offset in SIDE_BLOCK:
    top_net, bottom_net = side_nets_p[which]
    add_cap(X0 + x_rel, y, side_len, side_len, top_net, bottom_net, bottom_offset, top_offset)

# array: P side in columns 1 to 3, N side mirrored in 4 to 6, C_DAC2 in common centroid, ring of dummies
# Each upper cell's pins pass under the cell below it: a plate of its own side, or the other side's
# C_DAC2 plate, which sits at VCM, in both halves alike.
array_x = X0 + SIDE_WIDTH + CAP_GAP_X
ARRAY = {
    (2, 1): ("RATP", "RABP", CAP_UNIT), (2, 2): ("TP", "BD2P", CAP_UNIT), (2, 3): ("TP", "BH1P", CAP_HALF),
    (2, 4): ("TN", "BH1N", CAP_HALF), (2, 5): ("TN", "BD2N", CAP_UNIT), (2, 6): ("RATN", "RABN", CAP_UNIT),
    (1, 1): ("RBTP", "RBBP", CAP_UNIT), (1, 2): ("TN", "BD2N", CAP_UNIT), (1, 3): ("TP", "BD1P", CAP_HALF),
    (1, 4): ("TN", "BD1N", CAP_HALF), (1, 5): ("TP", "BD2P", CAP_UNIT), (1, 6): ("RBTN", "RBBN", CAP_UNIT),
}
# A top tab that reaches past the side of its plate leaves a TM1.a sliver, so each tab stays within its plate.
PIN_OFFSETS = {1: (1.0, 2.4), 2: (3.6, 4.8)}
for r in range(ARRAY_ROWS):
    for c in range(ARRAY_COLUMNS):
        x_cell = array_x + c * CAP_PITCH_X
        y_cell = CAP_BASE + r * CAP_PITCH_Y
        if (r, c) in ARRAY:
            top_net, bottom_net, side_len = ARRAY[(r, c)]
            inset = (CAP_UNIT - side_len) / 2
            bottom_offset, top_offset = PIN_OFFSETS[r]
            if c > ARRAY_COLUMNS // 2 - 1:
                bottom_offset, top_offset = CAP_UNIT - bottom_offset, CAP_UNIT - top_offset
            add_cap(x_cell + inset, y_cell + inset, side_len, side_len, top_net, bottom_net,
                    bottom_offset - inset, top_offset - inset)
        else:
            cell = pcell("cmim", w=fmt(CAP_UNIT), l=fmt(CAP_UNIT))
            cap_items.append(lambda base, cell=cell, xc=x_cell, yc=y_cell: place(cell, xc, base + yc))

# dummy ring: Metal5 and TopMetal1 bridges with a TopVia1 each, one Metal4 pin to VSS
ring = [(r, c) for r in range(ARRAY_ROWS) for c in range(ARRAY_COLUMNS) if (r, c) not in ARRAY]


def ring_bridges(base):
    for (r, c) in ring:
        x_cell = array_x + c * CAP_PITCH_X
        y_cell = base + CAP_BASE + r * CAP_PITCH_Y
        if (r, c + 1) in ring:
            ym = y_cell + CAP_UNIT / 2
            rect("Metal5", x_cell + CAP_UNIT, ym - 1.0, x_cell + CAP_PITCH_X, ym + 1.0)
            rect("TopMetal1", x_cell + CAP_UNIT - 0.5, ym - 1.0, x_cell + CAP_PITCH_X + 0.5, ym + 1.0)
            square("TopVia1", x_cell + CAP_UNIT + CAP_GAP_X / 2, ym, 0.42)
        if (r + 1, c) in ring:
            xm = x_cell + CAP_UNIT / 2
            rect("Metal5", xm - 1.0, y_cell + CAP_UNIT, xm + 1.0, y_cell + CAP_PITCH_Y)
            rect("TopMetal1", xm - 1.0, y_cell + CAP_UNIT - 0.5, xm + 1.0, y_cell + CAP_PITCH_Y + 0.5)
            square("TopVia1", xm, y_cell + CAP_UNIT + CAP_GAP_Y / 2, 0.42)
    via("Via4", "Metal4", "Metal5", array_x + 1.0, base + CAP_BASE - 0.3)


cap_items.append(ring_bridges)
cap_pins.append(("VSS", snap(array_x + 1.0), snap(CAP_BASE - 0.3)))

# N side block, the mirror image of the P side's
right_x = array_x + ARRAY_COLUMNS * CAP_PITCH_X
for x_rel, y, side_len, which, bottom_offset, top_offset in SIDE_BLOCK:
    top_net, bottom_net = side_nets_n[which]
    add_cap(right_x + SIDE_WIDTH - x_rel - side_len, y, side_len, side_len, top_net, bottom_net,
            side_len - bottom_offset, side_len - top_offset)

# Metal4 pins of the cap region must not share a column
columns = sorted(cap_pins, key=lambda p: p[1])
for a, b in zip(columns, columns[1:]):
    assert b[1] - a[1] >= 0.56, ("cap pins too close", a, b)


# channels: between row k and row k+1, the lower half takes row k's "up" pins and the upper half row
# k+1's "down" pins; the top channel's upper half takes the cap pins on Metal4
halves = []  # each: dict net -> list of (x, layer) with layer 2 (Metal2 stub) or 4 (Metal4 stub)
for k in range(len(rows)):
    lower, upper = {}, {}
    for net, x, _, direction in rows[k].pins:
        if direction == "up":
            lower.setdefault(net, []).append((x, 2))
    if k + 1 < len(rows):
        for net, x, _, direction in rows[k + 1].pins:
            if direction == "down":
                upper.setdefault(net, []).append((x, 2))
    else:
        for net, x, _ in cap_pins:
            upper.setdefault(net, []).append((x, 4))
    halves.append(lower)
    halves.append(upper)

# stubs within one half must keep their pitch
for index, half in enumerate(halves):
    xs = sorted((x, net) for net, points in half.items() for x, layer in points if layer == 2)
    for (xa, na), (xb, nb) in zip(xs, xs[1:]):
        assert xb - xa >= STUB_PITCH - 1e-6, ("stubs too close", index, na, xa, nb, xb)

# trunks on Metal4: one per net that has tracks in more than one half
net_halves = {}
for index, half in enumerate(halves):
    for net in half:
        net_halves.setdefault(net, []).append(index)
obstacles = []  # (x, half from, half to, half width)
top_half = len(halves) - 1
for net, x, _ in cap_pins:
    obstacles.append((x, top_half, top_half + 1, PAD / 2))
# the comparator blocks use Metal4 inside: columns that cross their row pass beside them
for k, row in enumerate(rows):
    for x_block in getattr(row, "blocks", ()):
        obstacles.append((x_block, 2 * k - 0.5, 2 * k - 0.5, BLOCK_WIDTH / 2))
trunks = {}
# the floating plates and the StrongARM nodes take their columns first, nearest their pins
for net in sorted(net_halves, key=lambda n: (n not in SENSITIVE, -len(net_halves[n]), n)):
    spans = net_halves[net]
    if len(spans) < 2:
        continue
    lo, hi = min(spans), max(spans)
    xs = [x for index in spans for x, _ in halves[index][net]]
    center = snap(sum(xs) / len(xs))
    half_w = max(width_of(net), PAD) / 2 + (SENSITIVE_SPACE if net in SENSITIVE else 0.0)
    for step in range(20000):
        candidate = snap(center + (step // 2 + 1) * GRID * 2 * (1 if step % 2 else -1)) if step else center
        if candidate < 1.0:
            continue
        clear = all(abs(candidate - ox) >= half_w + ow + TRUNK_SPACE or hi < olo or lo > ohi
                    for ox, olo, ohi, ow in obstacles)
        if clear:
            break
    else:
        raise RuntimeError("no trunk column for " + net)
    trunks[net] = (candidate, lo, hi)
    obstacles.append((candidate, lo, hi, half_w))

# tracks: left-edge packing of each half's nets
tracks = []  # per half: list of (y offset, net, x0, x1)
half_heights = []
for index, half in enumerate(halves):
    spans = []
    for net, points in half.items():
        xs = [x for x, _ in points]
        if net in trunks:
            xs.append(trunks[net][0])
        x0, x1 = min(xs) - PAD / 2, max(xs) + PAD / 2
        if x1 - x0 < TRACK_MIN:
            x1 = x0 + TRACK_MIN
        spans.append((x0, x1, net))
    for a, b in PAIRS:
        both = [span for span in spans if span[2] in (a, b)]
        if len(both) == 2:
            x0, x1 = min(span[0] for span in both), max(span[1] for span in both)
            spans = [span for span in spans if span[2] not in (a, b)] + [(x0, x1, a), (x0, x1, b)]
    spans.sort()
    lanes = []  # each: [right end, width, [spans], sensitive]
    for x0, x1, net in spans:
        if net in SENSITIVE:
            # a sensitive lane is shared only with sensitive spans, at a wider space
            for lane in lanes:
                if lane[3] and lane[0] + 2 * SENSITIVE_SPACE + TRACK_SPACE <= x0:
                    lane[0] = x1
                    lane[2].append((net, x0, x1))
                    break
            else:
                lanes.append([x1, max(width_of(net), PAD) + 2 * SENSITIVE_LANE, [(net, x0, x1)], True])
            continue
        for lane in lanes:
            if not lane[3] and lane[0] + TRACK_SPACE + 0.1 <= x0:
                lane[0] = x1
                lane[1] = max(lane[1], width_of(net))
                lane[2].append((net, x0, x1))
                break
        else:
            lanes.append([x1, width_of(net), [(net, x0, x1)], False])
    # sensitive lanes nearest the row whose pins they take: the bottom of a lower half, the top of an upper one
    sensitive = [lane for lane in lanes if lane[3]]
    others = [lane for lane in lanes if not lane[3]]
    lanes = sensitive + others if index % 2 == 0 else others + sensitive
    placed = []
    y = 0.0
    for lane in lanes:
        h = max(lane[1], PAD)
        y += h / 2
        for net, x0, x1 in lane[2]:
            placed.append((y, net, x0, x1))
        y += h / 2 + TRACK_SPACE
    tracks.append(placed)
    half_heights.append(y)

# row bases
bases = []
y = 0.0
for k, row in enumerate(rows):
    if k:
        y += CLEAR - row.bottom
    bases.append(y)
    y += row.height + CLEAR
    lower_y = y
    y += half_heights[2 * k] + 0.4
    upper_y = y
    y += half_heights[2 * k + 1]
    row.channel = (lower_y, upper_y)
cap_base = y + 2.2 + 0.6

# draw rows, wells, caps
for k, row in enumerate(rows):
    for item in row.items:
        item(bases[k])
    for x0, x1 in row.wells:
        rect("NWell", x0, bases[k] - WELL_MARGIN, x1, bases[k] + row.height + WELL_MARGIN)
for item in cap_items:
    item(cap_base)


def track_y(index, net):
    k = index // 2
    start = rows[k].channel[index % 2]
    return [start + y for y, n, _, _ in tracks[index] if n == net][0]


# tracks, stubs and trunks
label_done = set()
for index, placed in enumerate(tracks):
    for y, net, x0, x1 in placed:
        start = rows[index // 2].channel[index % 2]
        w = width_of(net)
        rect("Metal3", x0, start + y - w / 2, x1, start + y + w / 2)
        if net in PORTS and net not in label_done:
            xm = (x0 + x1) / 2
            rect("Metal3.pin", x0, start + y - w / 2, x1, start + y + w / 2)
            top.shapes(layer["Metal3.text"]).insert(pya.Text(net, pya.Trans(dbu(xm), dbu(start + y))))
            label_done.add(net)

for k, row in enumerate(rows):
    for net, x, y, direction in row.pins:
        index = 2 * k if direction == "up" else 2 * k - 1
        ty = track_y(index, net)
        py = bases[k] + y
        rect("Metal2", x - 0.1, min(py, ty), x + 0.1, max(py, ty))
        via("Via2", "Metal2", "Metal3", x, ty)

for net, x, y in cap_pins:
    ty = track_y(top_half, net)
    rect("Metal4", x - 0.1, ty, x + 0.1, cap_base + y)
    via("Via3", "Metal3", "Metal4", x, ty)

for net, (x, lo, hi) in trunks.items():
    w = width_of(net)
    y_lo, y_hi = track_y(lo, net), track_y(hi, net)
    rect("Metal4", x - w / 2, y_lo - PAD / 2, x + w / 2, y_hi + PAD / 2)
    for index in net_halves[net]:
        via("Via3", "Metal3", "Metal4", x, track_y(index, net))

missing = [p for p in PORTS if p not in label_done]
assert not missing, ("ports without a track", missing)

# write
for cell_index in list(layout.each_top_cell()):
    if cell_index != top.cell_index():
        layout.delete_cell_rec(cell_index)
layout.cleanup()
os.makedirs(os.path.dirname(OUT_GDS), exist_ok=True)
layout.write(OUT_GDS)
box = top.dbbox()

# picture: the wiring and plate layers only, small enough to commit
view = pya.LayoutView()
view.load_layout(OUT_GDS, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"].split(":")[0], "tech", "sg13g2.lyp"))
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (31, 0), (14, 0)}
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in shown
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(OUT_PNG), exist_ok=True)
view.save_image(OUT_PNG, 620, 800)
print("qcore: %.1f x %.1f um, %.0f um2, %d tracks, %d trunks -> %s" % (
    box.width(), box.height(), box.width() * box.height(), sum(len(t) for t in tracks), len(trunks), OUT_GDS))

if os.environ.get("QCORE_WIRES"):
    for k, row in enumerate(rows):
        print("%-16s base %6.1f height %4.1f, channel above %4.1f + %4.1f um, %d + %d tracks" % (
            row.name, bases[k], row.height, half_heights[2 * k], half_heights[2 * k + 1],
            len(tracks[2 * k]), len(tracks[2 * k + 1])))

# wire lengths of the nets named in QCORE_WIRES (comma separated), for floorplan work
if os.environ.get("QCORE_WIRES"):
    for net in os.environ["QCORE_WIRES"].split(","):
        m3 = sum(x1 - x0 for placed in tracks for _, n, x0, x1 in placed if n == net)
        trunk = 0.0
        if net in trunks:
            x, lo, hi = trunks[net]
            trunk = track_y(hi, net) - track_y(lo, net)
        m4 = sum(cap_base + y - track_y(top_half, n) for n, x, y in cap_pins if n == net)
        m2 = 0.0
        for k, row in enumerate(rows):
            for n, x, y, direction in row.pins:
                if n == net:
                    index = 2 * k if direction == "up" else 2 * k - 1
                    m2 += abs(bases[k] + y - track_y(index, n))
        print("%s: M3 %.0f, trunk %.0f, cap stubs %.0f, M2 %.0f um" % (net, m3, trunk, m4, m2))
