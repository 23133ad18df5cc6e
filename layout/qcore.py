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
W_HALF_HOLD, L_HOLD = 4.0, 0.5
W_DAC2_HOLD = 8.0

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
W_REPLICA_TIE, L_REPLICA_TIE = 6.0, 0.5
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
# space between a row of the block and its channels' tracks
BLOCK_CLEAR = 0.35

PORTS = "VIP VIN BIP BIN BOP BON VREFP VREFN VCM PS PT CK TRA TRB FLA FLB BRST QH QL DONE AVDD DVDD VSS".split()
SUPPLIES = ("AVDD", "DVDD", "VSS")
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


def mos(name, kind, w, l, d, g, s, b):
    return dict(name=name, kind=kind, w=w, l=l, d=d, g=g, s=s, b=b)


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
        block_rows, merged={1}, exits=dict(Q="down", QB="down", DONE="down", DVDD="down", VSS="down", CLK="down"))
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


# floorplan
# The P half (x < 0) is drawn into the cell "half"; the N half is that cell mirrored about x = 0. A shared
# net's lane runs up to the axis, where its mirror image joins it; nets that change sides are drawn in the
# top cell.
half = layout.create_cell("half")

TWIN = dict(TP="TN", RATP="RATN", RABP="RABN", RBTP="RBTN", RBBP="RBBN", BIN="BIP", BOP="BON", VIP="VIN",
            BD1P="BD1N", BH1P="BH1N", BD2P="BD2N", EPN="ENN", EN="EP", QH="QL", QHB="QLB", DONEH="DONEL",
            EZ="EZ", EZB="EZB", G="G", P="P", CBB="CBB", CBT="CBT", GD="GD", GP="GP", GN="GN", BP="BP", BN="BN",
            CLKB="CLKB")
# nets local to one half, and nets that each half takes on its own: their lanes stop short of the axis
SIDED = set(TWIN)

LANE = 0.6
LANE_EDGE = 0.7
AXIS_CLEAR = 1.0
GROUP_GAP = 3.0
SPINE = {"VCM": -95.0, "VSS": -97.0, "AVDD": -99.0, "DVDD": -101.0}
SPINE_WIDTH = 1.2


class Channel:
    def __init__(self, name, lanes, pitch=LANE):
        self.name = name
        self.lanes = lanes
        self.pitch = pitch
        self.height = 2 * LANE_EDGE + (len(lanes) - 1) * pitch
        self.base = None

    def y(self, lane):
        return self.base + LANE_EDGE + self.lanes.index(lane) * self.pitch


def net_of(lane):
    return lane.split("#")[0]


# lanes from the bottom of each channel, in the order chosen by hand
PORT_CH = Channel("port", ["PS", "TRA", "TRB", "FLA", "FLB", "BRST"])
DRIVE_CH = Channel("drive", ["VSS", "DVDD", "PSb", "PSt", "TRAd", "TRBd", "TRAt", "TRAb", "TRAdt", "TRAdb",
                             "FLAt", "FLAb", "TRBt", "TRBb", "TRBdt", "TRBdb", "FLBt", "FLBb", "BRSTt", "BRSTb"])
GATE_CH = Channel("gate", ["PSb", "PSt", "TRAt", "TRAb", "TRAdt", "TRAdb", "FLAt", "FLAb",
                           "TRBt", "TRBb", "TRBdt", "TRBdb", "FLBt", "FLBb", "BRSTt", "BRSTb", "DVDD", "P",
                           "VSS", "G", "AVDD"], pitch=0.9)
CHARGE_CH = Channel("charge", ["VSS", "VCM", "RABP", "RBBP", "BIN", "VCM#2", "RATP", "RBTP", "BOP", "VSS#4",
                               "BONx", "BOPx", "VSS#2", "TP", "VIP", "GD", "G", "P", "CBB", "AVDD", "CBT", "BH1P",
                               "VSS#3"])
UPPER_CH = Channel("upper", ["VSS", "BN", "BP", "GN", "GP", "R57", "R63", "VSS#2", "TNx", "VSS#4", "TPx",
                             "VSS#3", "CLKB", "DVDD", "VCM", "AVDD", "BD2P"])
DAC_CH = Channel("dac", ["BD1P", "VREFP", "VREFN", "VCM", "AVDD", "VSS"])
RG_CH = Channel("replica gates", ["VSS", "DVDD", "CLKB", "CK"])
# EZ and EZB move in opposite directions, so a supply lane stands between them.
LOGIC_CH = Channel("logic", ["CK", "VSS", "DONEH", "QHB", "QH", "DVDD", "EN", "EPN", "EZ", "VSS#2", "EZB",
                             "DVDD#2"], pitch=0.9)
# Each twin pair shares its lanes' neighbours: a supply lane on either side of the pair.
LOCAL_CH = Channel("local", ["EZ", "VSS", "EZB", "DVDD", "EPN", "ENN", "VSS#2", "EN", "EP", "DVDD#2", "PT", "RES",
                             "VSS#3", "up", "dn", "DVDD#3", "QH", "QL", "VSS#4", "QHB", "QLB", "DVDD#4", "DONEH",
                             "DONEL", "VSS#5", "PTB", "RESN", "DONE"], pitch=0.9)
LADDER_CH = Channel("ladder", ["VSS", "VREFP", "RL1M", "R63", "R57", "RL3M", "VREFN"])

# lanes of the top cell: whole channels, and the crossings
TOP_LANES = {(channel.name, lane) for channel in (PORT_CH, DRIVE_CH, LOCAL_CH, LADDER_CH) for lane in channel.lanes}
TOP_LANES |= {("charge", "BONx"), ("charge", "BOPx"), ("upper", "TPx"), ("upper", "TNx")}
spans = {}  # (cell name, channel name, lane) -> xs
columns_drawn = []  # (cell name, x, width, y0, y1) of Metal4
stubs_drawn = []  # (cell name, net, x, y0, y1) of Metal2


def on(cell):
    global canvas
    canvas = cell


def register(cell, channel, lane, x):
    """A lane of the top cell takes x as it is; the top cell reaches a lane of the halves at x or at its
    mirror image, so the half's lane is drawn out to -|x|."""
    if cell is top and (channel.name, lane) not in TOP_LANES:
        cell, x = half, -abs(x)
    spans.setdefault((cell.name, channel.name, lane), []).append(x)


def stub(cell, channel, lane, x, y_pin):
    """Metal2 from a pin's pad to its lane, and the via onto the lane."""
    on(cell)
    y = channel.y(lane)
    rect("Metal2", x - 0.1, min(y, y_pin), x + 0.1, max(y, y_pin))
    via("Via2", "Metal2", "Metal3", x, y)
    register(cell, channel, lane, x)
    stubs_drawn.append((cell.name, net_of(lane), x, min(y, y_pin), max(y, y_pin)))


def column(cell, x, ends, y_extra=(), width=PAD):
    """Metal4 between lanes of channels, with a via onto each; ends are (channel, lane)."""
    on(cell)
    ys = [channel.y(lane) for channel, lane in ends] + list(y_extra)
    rect("Metal4", x - width / 2, min(ys) - PAD / 2, x + width / 2, max(ys) + PAD / 2)
    for channel, lane in ends:
        via("Via3", "Metal3", "Metal4", x, channel.y(lane))
        register(cell, channel, lane, x)
    columns_drawn.append((cell.name, x, width, min(ys), max(ys)))


def draw_lanes():
    for (cell_name, channel_name, lane), xs in spans.items():
        cell = half if cell_name == "half" else top
        on(cell)
        channel = CHANNELS[channel_name]
        net = net_of(lane)
        x0, x1 = min(xs) - 0.3, max(xs) + 0.3
        if cell is half and net not in SIDED and channel not in (RG_CH, DAC_CH):
            x1 = 0.0
        if x1 - x0 < TRACK_MIN:
            x0 = x1 - TRACK_MIN
        assert cell is top or x1 <= 0.0 + 1e-9, ("lane past the axis", lane)
        assert cell is top or net not in SIDED or x1 <= -0.3, ("sided lane reaches the axis", lane)
        y = channel.y(lane)
        rect("Metal3", x0, y - SIGNAL_WIDTH / 2, x1, y + SIGNAL_WIDTH / 2)


# devices, drawn at once; pins are (net, x, y, "s" for a stripe or "g" for the gate)
def mos_at(cell, device, x, y0, flipped=False):
    on(cell)
    w, l, ng = device["w"], device["l"], fingers(device)
    h = w / ng
    pitch = l + 0.38
    gates = [x + 0.34 + l / 2 + k * pitch for k in range(ng)]
    stripes = [x + 0.15 + k * pitch for k in range(ng + 1)]
    pc = pcell("nmos" if device["kind"] == "n" else "pmos", w=fmt(w), l=fmt(l), ng=str(ng))
    sign = -1 if flipped else 1
    if flipped:
        place(pc, x, y0 + h, mirror=True)
        edge, via_y = y0 + h, y0 + PAD / 2
    else:
        place(pc, x, y0)
        edge, via_y = y0, y0 + h - PAD / 2
    pad_w = max(0.3, l)
    for gate_x in gates:
        rect("GatPoly", gate_x - l / 2, edge - sign * 0.3, gate_x + l / 2, edge - sign * 0.1)
    rect("GatPoly", gates[0] - pad_w / 2, edge - sign * 0.55, gates[-1] + pad_w / 2, edge - sign * 0.25)
    square("Cont", gates[0], edge - sign * 0.4, 0.16)
    via("Via1", "Metal1", "Metal2", gates[0], edge - sign * 0.4, "isolated")
    pins = [(device["g"], gates[0], edge - sign * 0.4, "g")]
    for k, stripe_x in enumerate(stripes):
        via("Via1", "Metal1", "Metal2", stripe_x, via_y)
        pins.append((device["d"] if k % 2 == 0 else device["s"], stripe_x, via_y, "s"))
    return pins, mos_width(device), h


def tap_at(cell, x, y0, net, p_type):
    on(cell)
    rect("Activ", x, y0, x + TAP, y0 + TAP)
    if p_type:
        rect("pSD", x - 0.1, y0 - 0.1, x + TAP + 0.1, y0 + TAP + 0.1)
    square("Cont", x + TAP / 2, y0 + TAP / 2, 0.16)
    via("Via1", "Metal1", "Metal2", x + TAP / 2, y0 + TAP / 2, "isolated")
    return (net, x + TAP / 2, y0 + TAP / 2, "t")


def group(cell, devices, x_right, y0, kind, tap_net, flipped=False):
    """Devices from x_right leftwards, a tap at the outer end; one pSD and one well over PMOS. Returns the
    pins and the group's left edge."""
    pins = []
    x = x_right
    heights = []
    for device in devices:
        width = mos_width(device)
        x -= width
        more, _, h = mos_at(cell, device, x, y0, flipped)
        pins += more
        heights.append(h)
        x -= DEVICE_GAP
    x -= 0.15 + TAP
    pins.append(tap_at(cell, x, y0 + (max(heights) - TAP if flipped else 0.0), tap_net, kind == "n"))
    left = x
    h = max(heights)
    on(cell)
    if kind == "p":
        rect("pSD", left + TAP + 0.15 + DEVICE_GAP - 0.18, y0 - 0.3, x_right + 0.18, y0 + h + 0.3)
        strap_low, strap_high = (0.0, 0.55) if flipped else (0.55, 0.0)
        rect("NWell", left - WELL_MARGIN, y0 - strap_low - WELL_MARGIN, x_right + WELL_MARGIN,
             y0 + h + strap_high + WELL_MARGIN)
    return pins, left


def dev(name, kind, w, l, d, g, s, ng=None):
    return dict(name=name, kind=kind, w=w, l=l, d=d, g=g, s=s, ng=ng)


# channel heights and rows, from the bottom
STDCELL_HEIGHT = 3.78
ROW_GATE_SPACE = 0.9
y = 0.0
PORT_CH.base = y
y += PORT_CH.height + 0.5
DRIVER_BASE = y
y += STDCELL_HEIGHT + 0.6
DRIVE_CH.base = y
y += DRIVE_CH.height + 0.3
GATE_CH.base = y
y += GATE_CH.height + ROW_GATE_SPACE
SWITCH_BASE = y
y += 4.0 + 0.8
CHARGE_CH.base = y
y += CHARGE_CH.height + 2.4
ARRAY_BASE = y
CAP_PITCH_X = CAP_UNIT + CAP_GAP_X
CAP_PITCH_Y = CAP_UNIT + CAP_GAP_Y
ARRAY_TOP = ARRAY_BASE + 3 * CAP_PITCH_Y + CAP_UNIT
y = ARRAY_TOP + 2.4
UPPER_CH.base = y
y += UPPER_CH.height + 0.9
COMPARATOR_BASE = y
RG_CH.base = COMPARATOR_BASE + 4.0 + 0.9
y += BLOCK_HEIGHT + 0.9
DAC_BASE = y - 0.9 - 0.55 - 4.0
DAC_CH.base = DAC_BASE - 0.9 - DAC_CH.height
LOGIC_CH.base = y
y += LOGIC_CH.height + 0.5
LOGIC_BASE = y
y += STDCELL_HEIGHT + 0.6
LOCAL_CH.base = y
y += LOCAL_CH.height + 0.8
LADDER_CH.base = y
y += LADDER_CH.height + 0.9
LADDER_BASE = y
CHANNELS = {c.name: c for c in (PORT_CH, DRIVE_CH, GATE_CH, CHARGE_CH, UPPER_CH, RG_CH, DAC_CH, LOGIC_CH, LOCAL_CH,
                                 LADDER_CH)}


def wire_pins(cell, pins, stripes, gates, taps):
    """Sources and drains to one channel, gates to another, taps to a third."""
    for net, x, y_pin, kind in pins:
        channel = {"s": stripes, "g": gates}.get(kind, taps)
        if kind == "t" and net not in taps.lanes:
            channel = stripes
        stub(cell, channel, net, x, y_pin)


# ---- switch row of the P half: buffer reset at the axis, C_res A, C_res B, the fixed half's gates, boot
L_SW = L_RES
reset_n = [dev("XRSOP1", "n", W_BRST_SHORT, L_BRST, "BOP", "BRSTt", "BON", 2),
           dev("XRSN1", "n", W_BRST, L_BRST, "BIN", "BRSTt", "VCM")]
reset_p = [dev("XRSN2", "p", W_BRST, L_BRST, "BIN", "BRSTb", "VCM"),
           dev("XRSOP2", "p", W_BRST_SHORT, L_BRST, "BOP", "BRSTb", "BON", 2)]


def res_devices(c, kind):
    t, b = "R%sT" % c + "P", "R%sB" % c + "P"
    top_gate, bottom_gate, flip_gate = ("TR%sdt" % c, "TR%st" % c, "FL%st" % c) if kind == "n" else \
        ("TR%sdb" % c, "TR%sb" % c, "FL%sb" % c)
    return [dev("X%sT" % c, kind, W_RES_TOP, L_SW, t, top_gate, "TP"),
            dev("X%sO" % c, kind, W_RES_OUT, L_SW, t, flip_gate, "BOP"),
            dev("X%sF" % c, kind, W_RES_FLIP, L_SW, b, flip_gate, "BIN"),
            dev("X%sB" % c, kind, W_RES_BOTTOM, L_SW, b, bottom_gate, "VCM", 2)]


x = -AXIS_CLEAR
switch_pins = []
pins, x = group(half, reset_n, x, SWITCH_BASE, "n", "VSS")
short_pins = [p for p in pins if p[0] == "BON"]
switch_pins += [p for p in pins if p[0] != "BON"]
pins, x = group(half, reset_p, x - GROUP_GAP, SWITCH_BASE, "p", "AVDD")
short_pins += [p for p in pins if p[0] == "BON"]
switch_pins += [p for p in pins if p[0] != "BON"]
# C_res A's and B's switches alternate, so that each phase's gate lanes reach as far as its twin's and the
# phases keep their gaps at the gates.
res_n = [device for pair in zip(res_devices("A", "n"), res_devices("B", "n")) for device in pair]
res_p = [device for pair in zip(res_devices("A", "p")[::-1], res_devices("B", "p")[::-1]) for device in pair]
pins, x = group(half, res_n, x - GROUP_GAP, SWITCH_BASE, "n", "VSS")
switch_pins += pins
pins, x = group(half, res_p, x - GROUP_GAP, SWITCH_BASE, "p", "AVDD")
switch_pins += pins
pins, x = group(half, [dev("XH1PN", "n", W_HALF_HOLD, L_HOLD, "BH1P", "DVDD", "VCM")], x - GROUP_GAP,
                SWITCH_BASE, "n", "VSS")
switch_pins += pins
pins, x = group(half, [dev("XH1PP", "p", W_HALF_HOLD, L_HOLD, "BH1P", "VSS", "VCM")], x - GROUP_GAP,
                SWITCH_BASE, "p", "AVDD")
switch_pins += pins
HOLD_LEFT = x

# bootstrapped sampling switch: the switch first, its boost devices beside it
# TP's stripe faces away from the boost devices, and VIP's stripes stand between them and TP.
boot_n = [dev("XMS", "n", W_BOOT_SW, L_BOOT, "VIP", "G", "TP"),
          dev("XM9", "n", W_BOOT_M9, L_BOOT, "CBB", "G", "VIP"),
          dev("XM7", "n", W_BOOT_M7, L_BOOT, "CBB", "PSt", "P"),
          dev("XM1", "n", W_BOOT_M1, L_BOOT, "CBB", "PSb", "VSS"),
          dev("XM5", "n", W_BOOT_M5, L_BOOT, "VSS", "PSb", "GD"),
          dev("XM4", "n", W_BOOT_M4, L_BOOT, "GD", "AVDD", "G")]
pins, x = group(half, boot_n, x - GROUP_GAP, SWITCH_BASE, "n", "VSS")
switch_pins += pins
pins, x = group(half, [dev("XM6", "p", W_BOOT_M6, L_BOOT, "P", "PSt", "AVDD")], x - GROUP_GAP, SWITCH_BASE,
                "p", "AVDD")
switch_pins += pins
pins, x = group(half, [dev("XM3", "p", W_BOOT_M3, L_BOOT, "AVDD", "G", "CBT"),
                       dev("XM8", "p", W_BOOT_M8, L_BOOT, "G", "P", "CBT")], x - GROUP_GAP, SWITCH_BASE, "p", "CBT")
switch_pins += pins
SWITCH_LEFT = x
wire_pins(half, switch_pins, CHARGE_CH, GATE_CH, GATE_CH)
BOOT_RIGHT = HOLD_LEFT - GROUP_GAP

# boot G and P reach both channels
column(half, BOOT_RIGHT + 0.6, [(GATE_CH, "G"), (CHARGE_CH, "G")])
column(half, SWITCH_LEFT - 0.9, [(GATE_CH, "P"), (CHARGE_CH, "P")])


# ---- capacitor array: P half in columns 0 to 3 (column 0 and rows 0 and 3 are dummies)
def cap_x(c):
    return -AXIS_CLEAR - (4 - c) * CAP_PITCH_X + CAP_GAP_X


def cap_y(r):
    return ARRAY_BASE + r * CAP_PITCH_Y


def cap_pin(cell, x, y_edge, top_plate, down):
    """A pin of a MIM whose plate edge is at y_edge: the lower plate by Via4, the upper plate by a TopMetal1
    tab onto a Metal5 island. Returns the pin's Metal4 end."""
    on(cell)
    sign = -1 if down else 1
    if not top_plate:
        via("Via4", "Metal4", "Metal5", x, y_edge + sign * 0.3)
        return y_edge + sign * 0.3
    island = y_edge + sign * 1.25
    square("Metal5", x, island, 0.8)
    square("TopVia1", x, island, 0.42)
    rect("TopMetal1", x - 0.82, island + sign * 0.63, x + 0.82, y_edge - sign * 0.9)
    via("Via4", "Metal4", "Metal5", x, island)
    return island


def cap_drop(cell, x, y_from, channel, lane):
    """Metal4 from a cap pin to its lane."""
    on(cell)
    y_to = channel.y(lane)
    rect("Metal4", x - 0.145, min(y_from, y_to) - 0.145, x + 0.145, max(y_from, y_to) + 0.145)
    via("Via3", "Metal3", "Metal4", x, y_to)
    register(cell, channel, lane, x)
    columns_drawn.append((cell.name, x, 0.29, min(y_from, y_to), max(y_from, y_to)))


# (row, column): top net, bottom net, side, pins as (net, x offset in the plate, top plate, down)
ARRAY = {
    (1, 1): ("TP", "BH1P", CAP_HALF, [("TP", 1.3, True, True), ("BH1P", 3.7, False, True)]),
    (1, 2): ("RBTP", "RBBP", CAP_UNIT, [("RBBP", 1.0, False, True), ("RBTP", 4.0, True, True)]),
    (1, 3): ("RATP", "RABP", CAP_UNIT, [("RABP", 1.0, False, True), ("RATP", 4.0, True, True)]),
    (2, 1): ("TP", "BD1P", CAP_HALF, [("BD1P", 0.6, False, False)]),
    (2, 2): ("TP", "BD2P", CAP_UNIT, [("BD2P", 0.5, False, False)]),
    (2, 3): ("TP", "BD2P", CAP_UNIT, [("TP", 3.0, True, False)]),
}
array_pins = []
on(half)
for r in range(4):
    for c in range(4):
        x_cell, y_cell = cap_x(c), cap_y(r)
        if (r, c) not in ARRAY:
            place(pcell("cmim", w=fmt(CAP_UNIT), l=fmt(CAP_UNIT)), x_cell, y_cell)
            continue
        _, _, side_len, cap_pins = ARRAY[(r, c)]
        inset = (CAP_UNIT - side_len) / 2
        on(half)
        place(pcell("cmim", w=fmt(side_len), l=fmt(side_len)), x_cell + inset, y_cell + inset)
        for net, offset, top_plate, down in cap_pins:
            edge = y_cell + inset + (0.0 if down else side_len)
            px = x_cell + inset + offset
            array_pins.append((net, px, cap_pin(half, px, edge, top_plate, down), down))

# top plates of TP joined on TopMetal1, bottom plates of C_DAC2 on Metal5
on(half)
x1c, x2c, x3c = cap_x(1), cap_x(2), cap_x(3)
inset = (CAP_UNIT - CAP_HALF) / 2
rect("TopMetal1", x1c + 3.1, cap_y(1) + inset + CAP_HALF - 0.5, x1c + 5.1, cap_y(2) + inset + 0.5)
rect("TopMetal1", x1c + inset + CAP_HALF - 0.5, cap_y(2) + 3.1, x2c + 0.5, cap_y(2) + 5.1)
rect("TopMetal1", x2c + CAP_UNIT - 0.5, cap_y(2) + 3.1, x3c + 0.5, cap_y(2) + 5.1)
rect("Metal5", x2c + CAP_UNIT, cap_y(2) + 3.1, x3c, cap_y(2) + 5.1)

# dummy ring: both plates joined, one pin to VSS
ring = [(r, c) for r in range(4) for c in range(4) if (r, c) not in ARRAY]
for (r, c) in ring:
    x_cell, y_cell = cap_x(c), cap_y(r)
    ym = y_cell + CAP_UNIT / 2
    if (r, c + 1) in ring:
        rect("Metal5", x_cell + CAP_UNIT, ym - 1.0, x_cell + CAP_PITCH_X, ym + 1.0)
        rect("TopMetal1", x_cell + CAP_UNIT - 0.5, ym - 1.0, x_cell + CAP_PITCH_X + 0.5, ym + 1.0)
        square("TopVia1", x_cell + CAP_UNIT + CAP_GAP_X / 2, ym, 0.42)
    elif c == 3:
        # the mirror image completes the bridge across the axis
        rect("Metal5", x_cell + CAP_UNIT, ym - 1.0, 0.0, ym + 1.0)
        rect("TopMetal1", x_cell + CAP_UNIT - 0.5, ym - 1.0, 0.0, ym + 1.0)
    if (r + 1, c) in ring:
        xm = x_cell + CAP_UNIT / 2
        rect("Metal5", xm - 1.0, y_cell + CAP_UNIT, xm + 1.0, y_cell + CAP_PITCH_Y)
        rect("TopMetal1", xm - 1.0, y_cell + CAP_UNIT - 0.5, xm + 1.0, y_cell + CAP_PITCH_Y + 0.5)
        square("TopVia1", xm, y_cell + CAP_UNIT + CAP_GAP_Y / 2, 0.42)
array_pins.append(("VSS", cap_x(0) + 1.0, cap_pin(half, cap_x(0) + 1.0, cap_y(0), False, True), True))

for net, px, py, down in array_pins:
    if net == "TP" and not down:
        continue
    if down:
        cap_drop(half, px, py, CHARGE_CH, "VSS#3" if net == "VSS" else net)
    elif net == "BD1P":
        cap_drop(half, px, py, DAC_CH, net)
        BD1P_X = px
    else:
        cap_drop(half, px, py, UPPER_CH, net)
TP_UP = [(px, py) for net, px, py, down in array_pins if net == "TP" and not down][0]

# the boot capacitor stands over its own devices, CH's replica plates beside the array
boot_cap_x = snap((SWITCH_LEFT + BOOT_RIGHT) / 2 - CAP_BOOT / 2)
on(half)
place(pcell("cmim", w=fmt(CAP_BOOT), l=fmt(CAP_BOOT)), boot_cap_x, ARRAY_BASE)
for net, offset, top_plate in (("CBB", 1.0, False), ("CBT", 3.0, True)):
    py = cap_pin(half, boot_cap_x + offset, ARRAY_BASE, top_plate, True)
    cap_drop(half, boot_cap_x + offset, py, CHARGE_CH, net)
SIDE_RIGHT = cap_x(0) - 0.6 - 2.4
SIDE_LEFT = SIDE_RIGHT - CAP_REPLICA
replica_y = ARRAY_TOP - CAP_REPLICA
gn_y = replica_y - CAP_GAP_Y - 1.2 - CAP_REPLICA
for y_cap, pins in ((replica_y, (("BP", 1.0, False), ("GP", 3.0, True))),
                    (gn_y, (("BN", 5.6, False), ("GN", 7.6, True)))):
    on(half)
    place(pcell("cmim", w=fmt(CAP_REPLICA), l=fmt(CAP_REPLICA)), SIDE_LEFT, y_cap)
    for net, offset, top_plate in pins:
        py = cap_pin(half, SIDE_LEFT + offset, y_cap + CAP_REPLICA, top_plate, False)
        cap_drop(half, SIDE_LEFT + offset, py, UPPER_CH, net)

# ---- comparator row: CH upside down so that its inputs face the array, and its replica devices beside it,
# upside down too, with their sources and drains facing the array
BLOCK_X = -AXIS_CLEAR - BLOCK_WIDTH / 2
BLOCK_TOP = COMPARATOR_BASE + BLOCK_HEIGHT
on(half)
place(BLOCK, BLOCK_X, BLOCK_TOP, mirror=True)
block_ports = {}
for net, px, py, direction in BLOCK_PORTS:
    block_ports.setdefault(net, []).append((BLOCK_X + px, BLOCK_TOP - py))

replica_n = [dev("XMGPN", "n", W_REPLICA_RST, L_LOGIC, "GP", "CLKB", "R63"),
             dev("XMBPN", "n", W_REPLICA_TIE, L_REPLICA_TIE, "BP", "DVDD", "R63", 2),
             dev("XMGNN", "n", W_REPLICA_RST, L_LOGIC, "GN", "CLKB", "R57"),
             dev("XMBNN", "n", W_REPLICA_TIE, L_REPLICA_TIE, "BN", "DVDD", "R57", 2),
             dev("XMIN", "n", W_CLKINV_N, L_LOGIC, "CLKB", "CK", "VSS")]
replica_p = [dev("XMIP", "p", W_CLKINV_P, L_LOGIC, "CLKB", "CK", "DVDD"),
             dev("XMBNP", "p", W_REPLICA_TIE, L_REPLICA_TIE, "BN", "VSS", "R57", 2),
             dev("XMGNP", "p", W_REPLICA_RST, L_LOGIC, "GN", "CK", "R57"),
             dev("XMBPP", "p", W_REPLICA_TIE, L_REPLICA_TIE, "BP", "VSS", "R63", 2),
             dev("XMGPP", "p", W_REPLICA_RST, L_LOGIC, "GP", "CK", "R63")]
x = BLOCK_X - BLOCK_WIDTH / 2 - 1.5
pins, x = group(half, replica_n, x, COMPARATOR_BASE, "n", "VSS", flipped=True)
replica_pins = pins
clkb_x = x + TAP + 0.4
pins, x = group(half, replica_p, x - GROUP_GAP, COMPARATOR_BASE, "p", "DVDD", flipped=True)
replica_pins += pins
wire_pins(half, replica_pins, UPPER_CH, RG_CH, UPPER_CH)
column(half, clkb_x - 1.2, [(UPPER_CH, "CLKB"), (RG_CH, "CLKB")])

# C_DAC2's gates beside the replica devices; C_DAC1's switches at the top of the row, next to the logic
hold_pins, x = group(half, [dev("XB2PN", "n", W_DAC2_HOLD, L_HOLD, "BD2P", "DVDD", "VCM", 2)], x - GROUP_GAP,
                     COMPARATOR_BASE, "n", "VSS", flipped=True)
pins, x = group(half, [dev("XB2PP", "p", W_DAC2_HOLD, L_HOLD, "BD2P", "VSS", "VCM", 2)], x - GROUP_GAP,
                COMPARATOR_BASE, "p", "AVDD", flipped=True)
hold_pins += pins
wire_pins(half, hold_pins, UPPER_CH, RG_CH, UPPER_CH)
dac_n = [dev("XB1PN", "n", W_DAC1_N, L_DAC1_N, "BD1P", "EN", "VREFN"),
         dev("XB1PZN", "n", W_DAC1_Z, L_DAC1_Z, "BD1P", "EZ", "VCM", 2)]
dac_p = [dev("XB1PZP", "p", W_DAC1_Z, L_DAC1_Z, "BD1P", "EZB", "VCM", 2),
         dev("XB1PP", "p", W_DAC1_P, L_DAC1_P, "BD1P", "EPN", "VREFP")]
x = BLOCK_X - BLOCK_WIDTH / 2 - 1.5
pins, x = group(half, dac_n, x, DAC_BASE, "n", "VSS", flipped=True)
dac_pins = pins
pins, x = group(half, dac_p, x - GROUP_GAP, DAC_BASE, "p", "AVDD", flipped=True)
dac_pins += pins
wire_pins(half, dac_pins, DAC_CH, LOGIC_CH, DAC_CH)

# block ports: inputs to the top cell's crossing lanes, replica plates below, the rest above
for net, points in block_ports.items():
    for px, py in points:
        if net in ("INP", "INN"):
            continue
        if net in ("GP", "GN"):
            stub(half, UPPER_CH, net, px, py)
        else:
            stub(half, LOGIC_CH, {"Q": "QH", "QB": "QHB", "DONE": "DONEH", "CLK": "CK"}.get(net, net), px, py)

# clock to the replica gates
column(half, BLOCK_X - BLOCK_WIDTH / 2 - 0.9, [(RG_CH, "CK"), (LOGIC_CH, "CK")])

# supply spines: every supply lane of the half reaches its spine
spine_top = LADDER_CH.y("VSS") + 1.0
spine_bottom = GATE_CH.base
for net, x_spine in SPINE.items():
    ends = [(channel, lane) for channel in (GATE_CH, CHARGE_CH, UPPER_CH, RG_CH, DAC_CH, LOGIC_CH)
            for lane in channel.lanes if net_of(lane) == net]
    column(half, x_spine, ends, y_extra=(spine_bottom, spine_top), width=SPINE_WIDTH)
# shields are drawn from the spine to the axis even where nothing lands on them
for channel in (CHARGE_CH, UPPER_CH):
    for lane in channel.lanes:
        if net_of(lane) in ("VSS", "VCM"):
            spans.setdefault(("half", channel.name, lane), []).append(SPINE[net_of(lane)])


# ---- top cell: both halves, then what crosses the axis
on(top)
top.insert(pya.CellInstArray(half.cell_index(), pya.Trans(0, False, 0, 0)))
top.insert(pya.CellInstArray(half.cell_index(), pya.Trans(2, True, 0, 0)))


def mirror_x(points):
    return [(-px, py) for px, py in points]


# comparator inputs: CH takes TP on its INP and TN on its INN, CL (the mirror image) the other way round
tp_points = block_ports["INP"] + mirror_x(block_ports["INN"])
tn_points = block_ports["INN"] + mirror_x(block_ports["INP"])
for px, py in tp_points:
    stub(top, UPPER_CH, "TPx", px, py)
for px, py in tn_points:
    stub(top, UPPER_CH, "TNx", px, py)
cap_drop(top, TP_UP[0], TP_UP[1], UPPER_CH, "TPx")
cap_drop(top, -TP_UP[0], TP_UP[1], UPPER_CH, "TNx")

# output short: each half's source stripes reach the other half's output lane
bop_lane_x = min(x for (cell_name, channel_name, lane), xs in spans.items() for x in xs
                 if cell_name == "half" and channel_name == "charge" and lane == "BOP")
for (net, px, py, kind) in short_pins:
    stub(top, CHARGE_CH, "BONx", px, py)
    stub(top, CHARGE_CH, "BOPx", -px, py)
cross_x = max(abs(px) for _, px, _, _ in short_pins) + 1.2
column(top, cross_x, [(CHARGE_CH, "BONx"), (CHARGE_CH, "BOP")])
column(top, -cross_x, [(CHARGE_CH, "BOPx"), (CHARGE_CH, "BOP")])

# ---- phase drivers, centred; one driver pair serves both halves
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
DRIVERS = [
    ("XDTB1", "sg13g2_inv_2", dict(Y="TRBb", A="TRB")),
    ("XDTB2", "sg13g2_inv_2", dict(Y="TRBt", A="TRBb")),
    ("XDTB3", "sg13g2_dlygate4sd3_1", dict(X="TRBd", A="TRB")),
    ("XDTB4", "sg13g2_inv_1", dict(Y="TRBdb", A="TRBd")),
    ("XDTB5", "sg13g2_inv_1", dict(Y="TRBdt", A="TRBdb")),
    ("XDFB1", "sg13g2_inv_1", dict(Y="FLBb", A="FLB")),
    ("XDFB2", "sg13g2_inv_1", dict(Y="FLBt", A="FLBb")),
    ("XDPS1", "sg13g2_inv_2", dict(Y="PSb", A="PS")),
    ("XDPS2", "sg13g2_inv_2", dict(Y="PSt", A="PSb")),
    ("XDBR1", "sg13g2_inv_1", dict(Y="BRSTb", A="BRST")),
    ("XDBR2", "sg13g2_inv_1", dict(Y="BRSTt", A="BRSTb")),
    ("XDFA1", "sg13g2_inv_1", dict(Y="FLAb", A="FLA")),
    ("XDFA2", "sg13g2_inv_1", dict(Y="FLAt", A="FLAb")),
    ("XDTA1", "sg13g2_inv_2", dict(Y="TRAb", A="TRA")),
    ("XDTA2", "sg13g2_inv_2", dict(Y="TRAt", A="TRAb")),
    ("XDTA3", "sg13g2_dlygate4sd3_1", dict(X="TRAd", A="TRA")),
    ("XDTA4", "sg13g2_inv_1", dict(Y="TRAdb", A="TRAd")),
    ("XDTA5", "sg13g2_inv_1", dict(Y="TRAdt", A="TRAdb")),
]
LOGIC = [
    ("XUP", "sg13g2_and2_1", dict(X="up", A="QH", B="QLB")),
    ("XEP", "sg13g2_a22oi_1", dict(Y="EPN", A1="PT", A2="up", B1="RES", B2="dn")),
    ("XENI", "sg13g2_inv_1", dict(Y="EN", A="ENN")),
    ("XPTB", "sg13g2_inv_1", dict(Y="PTB", A="PT")),
    ("XRL", "sg13g2_o21ai_1", dict(Y="RESN", A1="DONE", A2="RES", B1="PTB")),
    ("XDN", "sg13g2_and2_1", dict(X="DONE", A="DONEH", B="DONEL")),
    ("XRI", "sg13g2_inv_1", dict(Y="RES", A="RESN")),
    ("XEZ", "sg13g2_and2_1", dict(X="EZ", A="EPN", B="ENN")),
    ("XEZB", "sg13g2_nand2_1", dict(Y="EZB", A="EPN", B="ENN")),
    ("XEPI", "sg13g2_inv_1", dict(Y="EP", A="EPN")),
    ("XEN", "sg13g2_a22oi_1", dict(Y="ENN", A1="PT", A2="dn", B1="RES", B2="up")),
    ("XDW", "sg13g2_and2_1", dict(X="dn", A="QL", B="QHB")),
]


def stdcell_row(cells, base, pin_channel, port_channel=None, ports={}, mirrored=()):
    """Cells centred on the axis; each pin's stub goes to pin_channel, or, for a net in ports, to that
    net's lane in port_channel. Cells named in mirrored are drawn as mirror images. Returns the row's
    ends."""
    on(top)
    width = sum(STDCELL[kind][0] for _, kind, _ in cells)
    x = snap(-width / 2)
    left = x
    for name, kind, nets in cells:
        cell_width, vias = STDCELL[kind]
        flip = name in mirrored
        if flip:
            top.insert(pya.CellInstArray(layout.cell(kind).cell_index(),
                                         pya.Trans(2, True, dbu(x + cell_width), dbu(base))))
        else:
            place(layout.cell(kind), x, base)
        for pin, (px, py) in vias.items():
            px = cell_width - px if flip else px
            on(top)
            via("Via1", "Metal1", "Metal2", x + px, base + py, False)
            net = nets[pin]
            if net in ports:
                stub(top, port_channel, ports[net], x + px, base + py)
            else:
                stub(top, pin_channel, net, x + px, base + py)
        x += cell_width
    return left, x


def rails(left, right, base, channel):
    """Rails carried past the row's ends, and on to the supply lanes of channel."""
    on(top)
    for x_end, sign in ((left, -1), (right, 1)):
        for net, y_rail in (("VSS", base), ("DVDD", base + STDCELL_HEIGHT)):
            x_via = x_end + sign * (0.8 if net == "VSS" else 1.6)
            rect("Metal1", min(x_end, x_via) - 0.2, y_rail - 0.22, max(x_end, x_via) + 0.2, y_rail + 0.22)
            via("Via1", "Metal1", "Metal2", x_via, y_rail, False)
            stub(top, channel, net, x_via, y_rail)


left, right = stdcell_row(DRIVERS, DRIVER_BASE, DRIVE_CH, PORT_CH, {net: net for net in PORT_CH.lanes})
rails(left, right, DRIVER_BASE, DRIVE_CH)
# Each driven net climbs to the gate channel on Metal4, so that no stub from below meets a gate's stub
# coming down from the switch row.
driven = [lane for lane in DRIVE_CH.lanes if lane in GATE_CH.lanes]
for k, net in enumerate(driven):
    column(top, snap(-(len(driven) - 1) * 0.45 + 0.9 * k), [(DRIVE_CH, net), (GATE_CH, net)])

# ---- logic row, with its own channel above; ties join that channel to the halves' logic lanes
# the N side's gates are the P side's mirror images, so that each twin net sees the same pins
left, right = stdcell_row(LOGIC, LOGIC_BASE, LOCAL_CH, mirrored=("XEPI", "XEN", "XDW"))
rails(left, right, LOGIC_BASE, LOCAL_CH)
for net, x_supply in (("VSS", right + 2.2), ("DVDD", right + 3.0)):
    for sign in (1, -1):
        column(top, sign * x_supply,
               [(LOCAL_CH, lane) for lane in LOCAL_CH.lanes if net_of(lane) == net] + [(LOGIC_CH, net)])
# C_DAC1's zero gates are fed from each side's own tie, not along the axis, to keep EZ and EZB short.
TIES = ["QH", "EZ", "QHB", "DONEH", "EZB", "EPN", "EN"]
for k, net in enumerate(TIES):
    x_tie = -(right + 3.9 + 0.9 * k)
    column(top, x_tie, [(LOGIC_CH, net), (LOCAL_CH, net)])
    column(top, -x_tie, [(LOGIC_CH, net), (LOCAL_CH, TWIN[net])])

# ---- threshold ladder at the top, its taps' capacitors above it, and its nets down the outer edges
LADDER_HALF = LADDER_OUTER_L / 2
ladder_x = -(LADDER_HALF + 5.0 + LADDER_INNER_L) / 2 - 0.5
RESISTORS = [
    ("VREFP", "RL1M", LADDER_HALF, ladder_x, 0.0),
    ("RL1M", "R63", LADDER_HALF, ladder_x + 1.0, 2.0),
    ("R63", "R57", LADDER_INNER_L, ladder_x + LADDER_HALF + 5.0, 0.0),
    ("R57", "RL3M", LADDER_HALF, ladder_x + 2.0, 4.0),
    ("RL3M", "VREFN", LADDER_HALF, ladder_x + 3.0, 6.0),
]
for a, b, length, rx, ry in RESISTORS:
    on(top)
    place(pcell("rppd", w=fmt(LADDER_W), l=fmt(length), b="0"), rx, LADDER_BASE + ry + LADDER_W, rotation=3)
    for net, px in ((a, rx - 0.28), (b, rx + length + 0.28)):
        on(top)
        via("Via1", "Metal1", "Metal2", px, LADDER_BASE + ry + LADDER_W / 2, False)
        stub(top, LADDER_CH, net, px, LADDER_BASE + ry + LADDER_W / 2)
LADDER_CAP_BASE = LADDER_BASE + 7.6 + 3.0
for net, x_cap in (("R63", -CAP_LADDER - 4.0), ("R57", 4.0)):
    on(top)
    place(pcell("cmim", w=fmt(CAP_LADDER), l=fmt(CAP_LADDER)), x_cap, LADDER_CAP_BASE)
    for lane, offset, top_plate in (("VSS", 1.0, False), (net, 3.0, True)):
        py = cap_pin(top, x_cap + offset, LADDER_CAP_BASE, top_plate, True)
        cap_drop(top, x_cap + offset, py, LADDER_CH, lane)
EDGE = SPINE["DVDD"] - 3.0
column(top, SPINE["VSS"], [(LADDER_CH, "VSS")])
# The taps' lanes below reach the axis, so one column each will do; the references' lanes stop at the
# comparators, so each side takes its own.
for net, x_edge in (("R63", EDGE), ("R57", -EDGE)):
    column(top, x_edge, [(LADDER_CH, net), (UPPER_CH, net)])
for net, x_edge in (("VREFP", EDGE - 2.0), ("VREFN", EDGE - 4.0)):
    for sign in (1, -1):
        column(top, sign * x_edge, [(LADDER_CH, net), (DAC_CH, net)])

# ---- lanes, then labels
draw_lanes()
PORT_LANES = {
    "VIP": ("half", CHARGE_CH, "VIP", 1), "VIN": ("half", CHARGE_CH, "VIP", -1),
    "BIP": ("half", CHARGE_CH, "BIN", -1), "BIN": ("half", CHARGE_CH, "BIN", 1),
    "BOP": ("half", CHARGE_CH, "BOP", 1), "BON": ("half", CHARGE_CH, "BOP", -1),
    "VREFP": ("qcore", LADDER_CH, "VREFP", 1), "VREFN": ("qcore", LADDER_CH, "VREFN", 1),
    "VCM": ("half", UPPER_CH, "VCM", 1), "PS": ("qcore", PORT_CH, "PS", 1), "PT": ("qcore", LOCAL_CH, "PT", 1),
    "CK": ("half", LOGIC_CH, "CK", 1), "TRA": ("qcore", PORT_CH, "TRA", 1), "TRB": ("qcore", PORT_CH, "TRB", 1),
    "FLA": ("qcore", PORT_CH, "FLA", 1), "FLB": ("qcore", PORT_CH, "FLB", 1), "BRST": ("qcore", PORT_CH, "BRST", 1),
    "QH": ("half", LOGIC_CH, "QH", 1), "QL": ("half", LOGIC_CH, "QH", -1), "DONE": ("qcore", LOCAL_CH, "DONE", 1),
    "AVDD": ("half", GATE_CH, "AVDD", 1), "DVDD": ("half", GATE_CH, "DVDD", 1), "VSS": ("half", GATE_CH, "VSS", 1),
}
on(top)
for port in PORTS:
    cell_name, channel, lane, sign = PORT_LANES[port]
    xs = spans[(cell_name, channel.name, lane)]
    x_mid = sign * (min(xs) + max(xs)) / 2 if cell_name == "qcore" else sign * min(xs)
    if cell_name == "qcore":
        x_mid = (min(xs) + max(xs)) / 2
    y_lane = channel.y(lane)
    rect("Metal3.pin", x_mid - 0.14, y_lane - 0.14, x_mid + 0.14, y_lane + 0.14)
    top.shapes(layer["Metal3.text"]).insert(pya.Text(port, pya.Trans(dbu(x_mid), dbu(y_lane))))

# Metal2 stubs of different nets must keep their space, the halves' stubs seen on both sides
seen = [(net, x, y0, y1) for cell_name, net, x, y0, y1 in stubs_drawn]
seen += [(TWIN.get(net, net), -x, y0, y1) for cell_name, net, x, y0, y1 in stubs_drawn if cell_name == "half"]
seen.sort(key=lambda item: item[1])
for i, (na, xa, a0, a1) in enumerate(seen):
    for nb, xb, b0, b1 in seen[i + 1:]:
        if xb - xa >= 0.5:
            break
        if na != nb and a1 + 0.3 > b0 and b1 + 0.3 > a0:
            print("warning: Metal2 stubs of %s at %.2f and %s at %.2f meet near y %.1f" % (na, xa, nb, xb, max(a0, b0)))

# Metal4 columns must not meet a column of another net
flat = [(cell_name, x, w, y0, y1) for cell_name, x, w, y0, y1 in columns_drawn]
flat += [("mirror", -x, w, y0, y1) for cell_name, x, w, y0, y1 in columns_drawn if cell_name == "half"]
for i, (ca, xa, wa, a0, a1) in enumerate(flat):
    for cb, xb, wb, b0, b1 in flat[i + 1:]:
        if abs(xa - xb) < 1e-6:
            continue
        if abs(xa - xb) < (wa + wb) / 2 + 0.25 and a1 + 0.3 > b0 and b1 + 0.3 > a0:
            print("warning: Metal4 columns at %.2f and %.2f meet (%.1f..%.1f, %.1f..%.1f)" % (xa, xb, a0, a1, b0, b1))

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
view.save_image(OUT_PNG, 800, 800)
print("qcore: %.1f x %.1f um, %.0f um2 -> %s" % (box.width(), box.height(), box.width() * box.height(), OUT_GDS))
