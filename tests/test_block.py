"""Central block: netlist, equivalence and floorplan settings."""

import re
import sys
from pathlib import Path

import pytest

from corvane import template as template_module

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "block"))

import equivalence  # noqa: E402
import netlist  # noqa: E402

NETLIST = ROOT / "block" / "corvane_block.v"
ROW_CELLS = ["corvane_inv_2", "corvane_buf_8", "corvane_a21oi_1", "corvane_tiehi", "corvane_tielo"]


def instances(text):
    return re.findall(r"^\s*(corvane_\w+) (u_\w+) \((.*)\);$", text, re.M)


def changed(tmp_path, old, new):
    text = NETLIST.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "changed.v"
    path.write_text(text.replace(old, new))
    return path


def test_committed_netlist_is_the_generators(tmp_path):
    out = tmp_path / "corvane_block.v"
    assert netlist.main(["--out", str(out)]) == 0
    assert out.read_text() == NETLIST.read_text()


def test_netlist_uses_every_row_cell_with_a_device():
    found = instances(NETLIST.read_text())
    masters = {master for master, _, _ in found}
    print(f"{len(found)} cells of {len(masters)} masters")
    assert masters == set(ROW_CELLS)
    assert 100 <= len(found) <= 300


def test_every_tie_has_one_load():
    text = NETLIST.read_text()
    for master, name, pins in instances(text):
        if master in ("corvane_tiehi", "corvane_tielo"):
            net = re.search(r"\.L_(?:HI|LO)\((\w+)\)", pins).group(1)
            assert len(re.findall(rf"\({net}\)", text)) == 2, name


def test_netlist_equals_the_rtl():
    log = equivalence.prove(NETLIST)
    assert equivalence.PROVED in log


@pytest.mark.parametrize("old, new", [
    # an inverter of the comparator made a buffer
    ("corvane_inv_2 u_inv3 (.A(aoi1_y), .Y(inv3_y));", "corvane_buf_8 u_inv3 (.A(aoi1_y), .X(inv3_y));"),
    # a NAND of the adder's carry fed from the wrong net
    ("corvane_a21oi_1 u_nand8 (.A1(nand0_y), .A2(nand4_y), .B1(lo8_l_lo), .Y(nand8_y));",
     "corvane_a21oi_1 u_nand8 (.A1(nand0_y), .A2(nand3_y), .B1(lo8_l_lo), .Y(nand8_y));"),
    # a NAND's B1 tied high instead of low
    ("corvane_tielo u_lo40 (.L_LO(lo40_l_lo));", "corvane_tiehi u_lo40 (.L_HI(lo40_l_lo));"),
])
def test_one_changed_gate_fails(tmp_path, old, new):
    path = changed(tmp_path, old, new)
    with pytest.raises(equivalence.EquivalenceError, match="differs"):
        equivalence.prove(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(equivalence.EquivalenceError, match="is missing"):
        equivalence.prove(tmp_path / "none.v")


def test_garbled_netlist_fails(tmp_path):
    path = changed(tmp_path, "endmodule", "endmodul")
    with pytest.raises(equivalence.EquivalenceError):
        equivalence.prove(path)


def test_netlist_without_an_output_fails(tmp_path):
    path = changed(tmp_path, "output cout, eq, lt, gt;", "output cout, eq, lt;\n  wire gt;")
    with pytest.raises(equivalence.EquivalenceError):
        equivalence.prove(path)


@pytest.mark.parametrize("count", [1, 3, 6])
def test_all_zero_takes_a_power_of_two(count):
    net = netlist.Netlist()
    with pytest.raises(ValueError, match=f"not {count}"):
        netlist.all_zero(net, [f"n{k}" for k in range(count)])


def settings(path):
    return dict(re.findall(r"^export (\w+) \??= (.*)$", Path(path).read_text(), re.M))


def test_core_lies_on_the_row_grid():
    t = template_module.load()
    found = settings(ROOT / "block" / "config.mk")
    die = [float(value) for value in found["DIE_AREA"].split()]
    core = [float(value) for value in found["CORE_AREA"].split()]
    rows = (core[3] - core[1]) / t.height
    sites = (core[2] - core[0]) / t.site_width
    print(f"core of {rows:g} rows of {sites:g} sites, lower edge at {core[1]} um")
    for value, step in ((core[1], t.height), (core[3], t.height), (core[0], t.site_width), (core[2], t.site_width)):
        assert value / step == pytest.approx(round(value / step), abs=1e-9)
    assert die[0] <= core[0] < core[2] <= die[2] and die[1] <= core[1] < core[3] <= die[3]


def test_hook_connects_supplies_before_touching():
    text = (ROOT / "block" / "pre_floorplan.tcl").read_text()
    assert text.index("global_connect.tcl") < text.index("set_dont_touch")


def test_proof_that_did_not_run_fails(monkeypatch):
    # a script that exits 0 without a sat proof
    monkeypatch.setattr(equivalence, "script", lambda models, gate, rtl: f"read_verilog {rtl}\n")
    with pytest.raises(equivalence.EquivalenceError, match="did not finish"):
        equivalence.prove(NETLIST)


def test_yosys_error_after_the_proof_fails(monkeypatch):
    # the success line is printed, then Yosys stops with an error
    proved = equivalence.script
    monkeypatch.setattr(equivalence, "script",
                        lambda models, gate, rtl: proved(models, gate, rtl) + "select -assert-none miter\n")
    with pytest.raises(equivalence.EquivalenceError, match="did not finish"):
        equivalence.prove(NETLIST)
