# qcore coupling table
import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT_NETLIST = os.path.join(ROOT, "build/signoff/qcore/netlists/qcore.spice")
DEFAULT_DOC = os.path.join(ROOT, "docs/qcore-layout.md")
HEADING = "## Coupling table"

# P/N pairs, P side first
PAIRS = [
    ("tp", "tn"), ("ratp", "ratn"), ("rabp", "rabn"), ("rbtp", "rbtn"), ("rbbp", "rbbn"),
    ("bin", "bip"), ("bop", "bon"), ("vip", "vin"),
    ("xswp_g", "xswn_g"), ("xswp_cbt", "xswn_cbt"), ("xswp_cbb", "xswn_cbb"),
    ("xch_gp", "xcl_gp"), ("xch_gn", "xcl_gn"), ("xch_bp", "xcl_bp"), ("xch_bn", "xcl_bn"),
    ("bd1p", "bd1n"), ("bh1p", "bh1n"), ("bd2p", "bd2n"),
    ("epn", "enn"), ("en", "ep"), ("qh", "ql"), ("qhb", "qlb"), ("doneh", "donel"),
]
SUPPLIES = ("avdd", "vrefp", "vrefn")

CHARGE_NODES = ["tp", "tn", "ratp", "ratn", "rabp", "rabn", "rbtp", "rbtn", "rbbp", "rbbn", "bip", "bin",
                "xswp_g", "xswn_g", "xch_gp", "xch_gn", "xcl_gp", "xcl_gn"]
# Nets that act on a node through its own devices anyway: the gates of the switches its channel meets,
# a bootstrap gate's own cell, a plate's own capacitors, and the drain and tail of each input device it
# drives. Their couplings are shown apart from the target.
_TOP, _OUT = ("tradt", "tradb", "trbdt", "trbdb"), ("flat", "flab", "flbt", "flbb")
OWN_GATES = {
    "tp": _TOP, "tn": _TOP,
    "ratp": ("tradt", "tradb", "flat", "flab"), "ratn": ("tradt", "tradb", "flat", "flab"),
    "rabp": ("trat", "trab", "flat", "flab"), "rabn": ("trat", "trab", "flat", "flab"),
    "rbtp": ("trbdt", "trbdb", "flbt", "flbb"), "rbtn": ("trbdt", "trbdb", "flbt", "flbb"),
    "rbbp": ("trbt", "trbb", "flbt", "flbb"), "rbbn": ("trbt", "trbb", "flbt", "flbb"),
    "bip": _OUT + ("brstt", "brstb"), "bin": _OUT + ("brstt", "brstb"),
    "xswp_g": ("xswp_", "pst", "psb"), "xswn_g": ("xswn_", "pst", "psb"),
    "xch_gp": ("xch_clkb", "ck", "xch_dr"), "xch_gn": ("xch_clkb", "ck", "xch_dl"),
    "xcl_gp": ("xcl_clkb", "ck", "xcl_dr"), "xcl_gn": ("xcl_clkb", "ck", "xcl_dl"),
}
# the plates' own capacitors and the comparators' input devices, each plate a gate in both comparators
OWN_GATES["tp"] += ("bd1p", "bh1p", "bd2p", "xch_dl", "xcl_dr", "xch_tl", "xcl_tl")
OWN_GATES["tn"] += ("bd1n", "bh1n", "bd2n", "xch_dr", "xcl_dl", "xch_tl", "xcl_tl")
for comparator in ("xch", "xcl"):
    for plate in ("gp", "gn"):
        OWN_GATES["%s_%s" % (comparator, plate)] += ("%s_tl" % comparator,)
# nets that move inside the window: C_DAC1 plates, the bottom-plate logic, the phases and their drivers,
# the clock, the bootstrap capacitors' plates, and the comparators' outputs and inner nodes
SWITCHING = {
    "bd1p", "bd1n", "ep", "en", "epn", "enn", "ez", "ezb", "up", "dn", "res", "resn", "ptb",
    "pt", "ps", "psb", "pst", "tra", "trab", "trat", "trad", "tradb", "tradt",
    "trb", "trbb", "trbt", "trbd", "trbdb", "trbdt", "fla", "flab", "flat", "flb", "flbb", "flbt",
    "brst", "brstb", "brstt", "ck", "qh", "ql", "qhb", "qlb", "done", "doneh", "donel",
}
SWITCHING_PREFIXES = ("xswp_", "xswn_")
SWITCHING_SUFFIXES = ("_clkb", "_dl", "_dr", "_ol", "_or", "_sl", "_sr", "_slb", "_srb", "_tl", "_ns1", "_ns2",
                      "_pd1", "_pd2", "_dn1", "_dn2", "_nd1")

PAIR_TOLERANCE = 0.02
SUPPLY_TOLERANCE = 0.2e-15
CHARGE_LIMIT = 0.1e-15

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")


class NetlistError(Exception):
    pass


def value_of(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError("%s: '%s' is not a capacitance" % (where, text))
    value = float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)
    if value < 0:
        raise NetlistError("%s: negative capacitance %s" % (where, text))
    return value


def is_switching(net):
    return net in SWITCHING or net.startswith(SWITCHING_PREFIXES) and not net.endswith("_g") \
        or net.endswith(SWITCHING_SUFFIXES)


def read_netlist(path, cell="qcore"):
    """Coupling capacitances of the extracted cell as {(a, b): farad}, a < b, and each net's total.

    Every line must be understood: a line that is neither a comment, a subcircuit statement, a device
    nor a capacitor stops the reading, so that a damaged file never reads as zero coupling."""
    if not os.path.exists(path):
        raise NetlistError("%s: no such netlist" % path)
    with open(path) as handle:
        raw = handle.read().splitlines()
    lines = []
    for number, line in enumerate(raw, 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError("%s:%d: continuation with nothing to continue" % (path, number))
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    couplings = {}
    totals = {}
    inside = False
    seen_cell = False
    for number, line in lines:
        where = "%s:%d" % (path, number)
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise NetlistError("%s: subcircuit without a name" % where)
            if inside:
                raise NetlistError("%s: subcircuit inside a subcircuit" % where)
            inside = words[1].lower() == cell
            seen_cell = seen_cell or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if head in (".end", ".include", ".lib", ".param", ".option", ".options"):
            continue
        if head[0] in "xmrdql":
            if len(words) < 3:
                raise NetlistError("%s: device line too short: %s" % (where, text))
            continue
        if head[0] == "c":
            if len(words) < 4:
                raise NetlistError("%s: capacitor line too short: %s" % (where, text))
            if not inside:
                continue
            a, b = words[1].lower(), words[2].lower()
            value = value_of(words[3], where)
            if a == b:
                continue
            key = (min(a, b), max(a, b))
            couplings[key] = couplings.get(key, 0.0) + value
            totals[a] = totals.get(a, 0.0) + value
            totals[b] = totals.get(b, 0.0) + value
            continue
        raise NetlistError("%s: line not understood: %s" % (where, text))
    if not seen_cell:
        raise NetlistError("%s: no subcircuit %s" % (path, cell))
    if inside:
        raise NetlistError("%s: subcircuit %s is not closed" % (path, cell))
    if not couplings:
        raise NetlistError("%s: no capacitor in %s" % (path, cell))
    return couplings, totals


def coupling(couplings, a, b):
    return couplings.get((min(a, b), max(a, b)), 0.0)


def table(couplings, totals, pairs=PAIRS, charge_nodes=CHARGE_NODES):
    """Rows of the three tables and whether every target is met."""
    for net in [n for pair in pairs for n in pair] + list(charge_nodes):
        if net not in totals:
            raise NetlistError("net %s is not in the netlist" % net)
    met = True
    pair_rows = []
    for p, n in pairs:
        cp, cn = totals[p], totals[n]
        imbalance = abs(cp - cn) / max(cp, cn)
        supply = [(coupling(couplings, p, s), coupling(couplings, n, s)) for s in SUPPLIES]
        ok = imbalance <= PAIR_TOLERANCE and all(abs(a - b) <= SUPPLY_TOLERANCE for a, b in supply)
        met &= ok
        pair_rows.append((p, n, cp, cn, imbalance, supply, ok))
    charge_rows = []
    for node in charge_nodes:
        own = OWN_GATES.get(node, ())
        worst = (0.0, "-")
        inner = (0.0, "-")
        for (a, b), value in couplings.items():
            if node not in (a, b):
                continue
            other = b if a == node else a
            if not is_switching(other) or other == node:
                continue
            if other.startswith(own):
                inner = max(inner, (value, other))
            else:
                worst = max(worst, (value, other))
        ok = worst[0] <= CHARGE_LIMIT
        met &= ok
        charge_rows.append((node, worst, inner, ok))
    return pair_rows, charge_rows, met


def fmt(value):
    return "%.2f" % (value * 1e15)


def markdown(pair_rows, charge_rows, met, source, run):
    out = [HEADING, ""]
    out.append("Wiring capacitance of the extracted qcore (capacitance only), read from `%s` after %s by "
               "`python3 layout/couplings.py`. Targets: each pair's total within %d%%, each pair's coupling to "
               "AVDD, VREFP and VREFN within %.1f fF of its twin's, and each charge node at most %.1f fF to any "
               "net that switches. %s."
               % (source, run, PAIR_TOLERANCE * 100, SUPPLY_TOLERANCE * 1e15, CHARGE_LIMIT * 1e15,
                  "Every target is met" if met else "Some targets are missed"))
    out += ["", "### P/N pairs (fF)", "",
            "| P | N | total P | total N | imbalance | AVDD P / N | VREFP P / N | VREFN P / N | met |",
            "|---|---|---|---|---|---|---|---|---|"]
    for p, n, cp, cn, imbalance, supply, ok in pair_rows:
        cells = ["%s / %s" % (fmt(a), fmt(b)) for a, b in supply]
        out.append("| %s | %s | %s | %s | %.1f%% | %s | %s | %s | %s |" % (
            p, n, fmt(cp), fmt(cn), imbalance * 100, cells[0], cells[1], cells[2], "yes" if ok else "no"))
    out += ["", "### Charge nodes: largest coupling to a switching net (fF)", "",
            "| charge node | largest | to | met | largest to its own devices |",
            "|---|---|---|---|---|"]
    for node, worst, inner, ok in charge_rows:
        inside = "%s to %s" % (fmt(inner[0]), inner[1]) if inner[1] != "-" else ""
        out.append("| %s | %s | %s | %s | %s |" % (node, fmt(worst[0]), worst[1], "yes" if ok else "no", inside))
    return "\n".join(out) + "\n"


def write_doc(path, section):
    """Replaces the coupling section of the document, or appends it."""
    text = open(path).read() if os.path.exists(path) else ""
    if HEADING in text:
        text = text[:text.index(HEADING)]
    if text and not text.endswith("\n\n"):
        text = text.rstrip("\n") + "\n\n"
    with open(path, "w") as handle:
        handle.write(text + section)


def main(argv=None):
    parser = argparse.ArgumentParser(description="P/N balance and charge-node couplings of the extracted qcore")
    parser.add_argument("--netlist", default=DEFAULT_NETLIST)
    parser.add_argument("--doc", default=DEFAULT_DOC)
    parser.add_argument("--run", default="the last `signoff run signoff/qcore.toml`",
                        help="the run that made the netlist, as the table should name it")
    args = parser.parse_args(argv)
    print("couplings: reading %s" % args.netlist)
    try:
        couplings, totals = read_netlist(args.netlist)
        pair_rows, charge_rows, met = table(couplings, totals)
    except NetlistError as error:
        print("couplings: %s" % error, file=sys.stderr)
        return 2
    source = os.path.relpath(args.netlist, ROOT) if args.netlist.startswith(ROOT) else args.netlist
    write_doc(args.doc, markdown(pair_rows, charge_rows, met, source, args.run))
    missed = [p for p, n, cp, cn, imbalance, supply, ok in pair_rows if not ok]
    missed += [node for node, worst, inner, ok in charge_rows if not ok]
    print("couplings: %d pairs, %d charge nodes, written to %s" % (len(pair_rows), len(charge_rows), args.doc))
    if missed:
        print("couplings: targets missed by %s" % ", ".join(missed))
        return 1
    print("couplings: every target met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
