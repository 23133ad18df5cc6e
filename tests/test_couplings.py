# Coupling table script
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import couplings  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "couplings")
PAIRS = [("tp", "tn"), ("bin", "bip")]
CHARGE = ["tp", "tn", "bin", "bip"]


def case(name):
    return os.path.join(CASES, name)


def test_reads_known_couplings():
    caps, totals = couplings.read_netlist(case("small.spice"))
    assert caps[("tn", "tp")] == pytest.approx(1.5e-15)
    # two lines between the same nets add up, whatever their case
    assert caps[("tp", "vss")] == pytest.approx(12e-15)
    # a capacitor continued on a + line is read whole
    assert caps[("bip", "ck")] == pytest.approx(0.09e-15)
    assert totals["tp"] == pytest.approx((1.5 + 12 + 0.05) * 1e-15)
    assert totals["tn"] == pytest.approx((1.5 + 12 + 0.3) * 1e-15)


def test_table_judges_pairs_and_charge_nodes():
    caps, totals = couplings.read_netlist(case("small.spice"))
    pair_rows, charge_rows, met = couplings.table(caps, totals, PAIRS, CHARGE)
    rows = {row[0]: row for row in pair_rows}
    # tp and tn differ by 0.25 fF in 13.8 fF, within 2%
    assert rows["tp"][4] == pytest.approx(0.25 / 13.8, rel=1e-6)
    assert rows["tp"][6]
    # bin and bip: AVDD couplings 0.5 and 0.8 fF differ by more than 0.2 fF
    assert rows["bin"][5][0] == pytest.approx((0.5e-15, 0.8e-15))
    assert not rows["bin"][6]
    charge = {row[0]: row for row in charge_rows}
    # FLA's gates are bip's own switches; the clock is not, and 0.09 fF is within the limit
    assert charge["bip"][1] == pytest.approx((0.09e-15, "ck"))
    assert charge["bip"][2] == pytest.approx((0.4e-15, "flat"))
    assert charge["bip"][3]
    # tn's own capacitor's plate is shown apart
    assert charge["tn"][2] == pytest.approx((0.3e-15, "bd1n"))
    assert not met


@pytest.mark.parametrize("name", ["garbled.spice", "truncated.spice", "missing.spice"])
def test_damaged_netlist_fails(name):
    with pytest.raises(couplings.NetlistError):
        caps, totals = couplings.read_netlist(case(name))
        couplings.table(caps, totals, PAIRS, CHARGE)


def test_net_missing_from_netlist_fails():
    caps, totals = couplings.read_netlist(case("small.spice"))
    with pytest.raises(couplings.NetlistError):
        couplings.table(caps, totals, PAIRS + [("ratp", "ratn")], CHARGE)


def test_garbled_netlist_writes_nothing(tmp_path):
    doc = tmp_path / "layout.md"
    doc.write_text("# Layout\n")
    status = couplings.main(["--netlist", case("garbled.spice"), "--doc", str(doc)])
    assert status == 2
    assert doc.read_text() == "# Layout\n"


def test_section_is_replaced(tmp_path):
    doc = tmp_path / "layout.md"
    doc.write_text("# Layout\n\nProse.\n\n## Coupling table\n\nold\n")
    couplings.write_doc(str(doc), "## Coupling table\n\nnew\n")
    assert doc.read_text() == "# Layout\n\nProse.\n\n## Coupling table\n\nnew\n"
