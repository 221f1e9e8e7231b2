import numpy as np
import pytest

from tresar import stress

SCHEMATIC = """
.subckt bootstrap_switch in out sample avdd avss
XMS1 in vgate out avss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XM7A vgate avdd vx avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XCB vtop vbot sky130_fd_pr__cap_mim_m3_1 w=18 l=18
.ends bootstrap_switch
"""

# Magic's flat netlist: devices renumbered, sizes after the model, wiring capacitors between nets
EXTRACTED = """
* bootstrap_switch, extracted by Magic
.subckt bootstrap_switch in out sample avdd avss
X0 in vgate out avss sky130_fd_pr__nfet_01v8 ad=1.3 pd=5.3 as=0.81 ps=2.81 w=4 l=0.15
X1 vx avdd vgate avss sky130_fd_pr__nfet_g5v0d10v5 ad=3.24 pd=9.62 as=1.74 ps=4.87 w=4 l=0.5
X2 vtop vbot sky130_fd_pr__cap_mim_m3_1 l=18 w=18 l=18 w=18
X3 sampledrive sampled1 avss sky130_fd_pr__res_high_po_0p35 l=40
Cw0 vgate out 1.2e-15
.ends
"""

DECK = "X1 in top sample avdd 0 bootstrap_switch\n"


@pytest.mark.parametrize("netlist", [SCHEMATIC, EXTRACTED])
def test_reads_mosfets_of_either_netlist(netlist):
    ports, devices = stress.read_subckt(netlist, "bootstrap_switch")
    assert ports == ["in", "out", "sample", "avdd", "avss"]
    assert [device[4] for device in devices] == [False, True]
    assert "vgate" in devices[0][1:4]


def test_worst_pair_on_the_extracted_netlist():
    ports, devices = stress.read_subckt(EXTRACTED, "bootstrap_switch")
    mapping = stress.instance_nets(DECK, "x1", "bootstrap_switch", ports)
    time = np.linspace(0, 1e-9, 11)
    vectors = {"time": time, "v(in)": np.full_like(time, 1.5), "v(top)": np.full_like(time, 1.5),
               "v(sample)": np.zeros_like(time), "v(avdd)": np.full_like(time, 1.8),
               "v(x1.vgate)": 1.5 + 1.7 * time / 1e-9, "v(x1.vx)": np.full_like(time, 1.8)}
    volts, device, pair, when = stress.worst_stress(vectors, "x1", mapping, [d for d in devices if not d[4]])
    assert volts == pytest.approx(1.7)
    assert device == "x0" and pair in ("vgs", "vgd") and when == pytest.approx(1e-9)
