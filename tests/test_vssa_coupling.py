import pytest

from vssa_coupling import CouplingError, coupling_total, couplings, spice_value

NETLIST = """* comparator, extracted by Magic
.subckt other first vssa
C0 first vssa 9f
.ends other
.subckt comparator col out vdd vss vssa
X0 first hold xfirst_tail vssa sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X1 xsecond_amp first vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=2
C0 first vssa 1.5e-16
C1 vssa first 0.05f
C2 out vssa 2.5e-17
C3 first vdd 2e-14
C4 xsecond_amp vss 3e-16
C5 hold vssa 2.2e-14
.ends comparator
"""


def test_spice_values_with_and_without_suffix():
    assert spice_value("1.5e-16") == pytest.approx(1.5e-16)
    assert spice_value("0.05f") == pytest.approx(5e-17)
    assert spice_value("2.1fF") == pytest.approx(2.1e-15)
    assert spice_value("3meg") == pytest.approx(3e6)
    with pytest.raises(CouplingError):
        spice_value("x1")


def test_couplings_both_orders_within_the_cell_only():
    totals, found = couplings(NETLIST)
    assert totals["first"] == pytest.approx(0.2)
    assert totals["out"] == pytest.approx(0.025)
    assert totals["hold"] == pytest.approx(22.0)
    assert "vdd" not in totals
    assert "xsecond_amp" in found


def test_total_over_the_listed_nets():
    total, parts = coupling_total(NETLIST, nets=["first", "xsecond_amp", "out"])
    assert parts == pytest.approx({"first": 0.2, "xsecond_amp": 0.0, "out": 0.025})
    assert total == pytest.approx(0.225)


def test_a_listed_net_missing_fails():
    with pytest.raises(CouplingError, match="no net xsecond_held"):
        coupling_total(NETLIST, nets=["first", "xsecond_held"])


def test_a_missing_cell_or_ground_fails():
    with pytest.raises(CouplingError, match="no complete subcircuit"):
        coupling_total(NETLIST.replace(".subckt comparator", ".subckt comparator2"))
    with pytest.raises(CouplingError, match="no net vssb"):
        coupling_total(NETLIST, ground="vssb", nets=["first"])


def test_unreadable_capacitor_fails():
    with pytest.raises(CouplingError):
        coupling_total(NETLIST.replace("C2 out vssa 2.5e-17", "C2 out vssa"), nets=["out"])
