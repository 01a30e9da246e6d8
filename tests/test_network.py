import re

import pytest

from model import network as nw

NETLIST = nw.NETLIST.read_text()


def test_network_from_the_strips_and_units():
    network = nw.network_from_netlist(NETLIST)
    # five strips of 0.47 kohm/um x l + 0.5 kohm, MIM units at 2 fF/um2
    assert network.r1 == pytest.approx(5 * (0.47 * 51.96 + 0.5) * 1e3, rel=1e-6)
    assert network.r2 == pytest.approx(144.58e3, rel=1e-4)
    assert network.r3 == pytest.approx(2.615e3, rel=1e-3)
    assert network.c1 == pytest.approx(38 * 1.8e-12, rel=1e-6)
    assert network.c2 == pytest.approx(1.183e-12, rel=1e-3)
    assert network.c3 == pytest.approx(34 * 1.815e-12, rel=1e-6)


@pytest.mark.parametrize("damage", [
    lambda text: re.sub(r"(?m)^xc2[ab] .*\n", "", text),
    lambda text: re.sub(r"(?m)^xr2e .*\n", "", text),
    lambda text: text.replace("xr1c r1b r1c agnd sky130_fd_pr__res_high_po w=0.69 l=51.96",
                              "xr1c r1b r1c agnd sky130_fd_pr__res_high_po w=0.69 l=abc"),
    lambda text: re.sub(r"(?m)^xr3 .*\n", "", text),
    lambda text: "",
])
def test_network_refuses_a_damaged_netlist(damage):
    with pytest.raises(ValueError):
        nw.network_from_netlist(damage(NETLIST))


def test_dcm_network_adds_the_second_segments():
    single, dcm = nw.network_from_netlist(NETLIST), nw.dcm_network(NETLIST)
    # 23 strips of r2 and 36 of r3, each 0.47 kohm/um x 60.46 + 0.5 kohm
    strip = (0.47 * 60.46 + 0.5) * 1e3
    assert dcm.r2 - single.r2 == pytest.approx(23 * strip, rel=1e-6)
    assert dcm.r3 - single.r3 == pytest.approx(36 * strip, rel=1e-6)
    assert (dcm.r1, dcm.c1, dcm.c2, dcm.c3) == (single.r1, single.c1, single.c2, single.c3)
