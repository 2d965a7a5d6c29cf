import pytest

from ratetrio import netlist

TEXT = """
.subckt leaf a b
X1 a b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=4
X2 a b 0 0 sky130_fd_pr__pfet_01v8
+ W=2 L=0.15
R1 a b 1k
.ends leaf
.subckt mid a b
Xl1 a b leaf
Xl2 a b leaf m=8
X3 a b sky130_fd_pr__cap_mim_m3_1 W=1 L=1
.ends mid
.subckt top a
Xm1 a n mid
Xm2 n a mid
Xl a a leaf
.ends top
"""


def test_counts_through_the_hierarchy():
    assert netlist.count_instances(TEXT, 'leaf') == 2
    assert netlist.count_instances(TEXT, 'mid') == 5
    assert netlist.count_instances(TEXT, 'TOP') == 12


def test_missing_subcircuit_fails():
    with pytest.raises(netlist.NetlistError, match='no .subckt ghost'):
        netlist.count_instances(TEXT + '.subckt ghostly a\nX1 a ghost\n.ends\n', 'ghostly')


def test_unclosed_subcircuit_fails():
    with pytest.raises(netlist.NetlistError, match='has no .ends'):
        netlist.count_instances('.subckt open a\nX1 a b 0 0 sky130_fd_pr__nfet_01v8\n', 'open')


def test_recursion_fails():
    with pytest.raises(netlist.NetlistError, match='instantiates itself'):
        netlist.count_instances('.subckt loop a\nX1 a loop\n.ends\n', 'loop')
