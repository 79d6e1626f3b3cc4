import pytest

from rhizo import netlist
from rhizo.measure import MeasurementError

FLAT = """\
.subckt mixer_core gate_p gate_n lo_p lo_n if_p if_n vdd vss
X0 a_1# gate_p a_2# vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=7.5 l=0.35
X1 a_1# lo_p if_p vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15
X12 vss vss vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15
X2 a_1# lo_n if_n vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15
X3 a_2# vss vss sky130_fd_pr__res_high_po w=5.73 l=6.63
C0 a_1# vss 12.5f
.ends
"""


def subcircuits_of(cases, name):
    return netlist.read_subcircuits((cases / name).read_text())


def test_schematic_hierarchy(cases):
    devices = netlist.transistors(subcircuits_of(cases, "core_schematic.spice"), "mixer_core", "xdut.xcore")
    by_path = {device["path"]: device for device in devices}
    assert sorted(by_path) == ["xdut.xcore.xgm.xm1", "xdut.xcore.xgm.xm2", "xdut.xcore.xsq.xq1",
                               "xdut.xcore.xsq.xq2", "xdut.xcore.xsq.xq3", "xdut.xcore.xsq.xq4"]
    # ports keep their names through the hierarchy; inner nets carry their path
    assert by_path["xdut.xcore.xgm.xm1"]["g"] == "gate_p"
    assert by_path["xdut.xcore.xgm.xm1"]["d"] == "xdut.xcore.drain_p"
    assert by_path["xdut.xcore.xgm.xm1"]["s"] == "xdut.xcore.xgm.source_p"
    assert by_path["xdut.xcore.xsq.xq3"]["s"] == "xdut.xcore.drain_n"
    assert by_path["xdut.xcore.xsq.xq3"]["g"] == "lo_n"


def test_gated_by_splits_pair_and_quad(cases):
    devices = netlist.transistors(subcircuits_of(cases, "core_schematic.spice"), "mixer_core", "xdut.xcore")
    gm = netlist.gated_by(devices, {"gate_p", "gate_n"})
    quad = netlist.gated_by(devices, {"lo_p", "lo_n"})
    assert [device["path"] for device in gm] == ["xdut.xcore.xgm.xm1", "xdut.xcore.xgm.xm2"]
    assert len(quad) == 4


def test_extracted_listing(cases):
    devices = netlist.transistors(subcircuits_of(cases, "core_extracted.spice"), "mixer_core", "xdut.xcore")
    assert len(devices) == 10
    gm = netlist.gated_by(devices, {"gate_p", "gate_n"})
    quad = netlist.gated_by(devices, {"lo_p", "lo_n"})
    assert [device["path"] for device in gm] == ["xdut.xcore.x3", "xdut.xcore.x4", "xdut.xcore.x9", "xdut.xcore.x15"]
    assert [device["path"] for device in quad] == ["xdut.xcore.x0", "xdut.xcore.x1", "xdut.xcore.x2", "xdut.xcore.x5"]
    assert gm[2]["d"] == "xdut.xcore.drain_n" and gm[2]["s"] == "xdut.xcore.xgm_source_n"


def test_flat_listing_drops_dummies():
    devices = netlist.transistors(netlist.read_subcircuits(FLAT), "mixer_core", "xdut.xcore")
    assert [device["path"] for device in netlist.gated_by(devices, {"lo_p", "lo_n"})] == \
        ["xdut.xcore.x1", "xdut.xcore.x2"]
    assert [device["path"] for device in netlist.gated_by(devices, {"gate_p"})] == ["xdut.xcore.x0"]


@pytest.mark.parametrize("order", [1, -1])
def test_show_names_cut_short(order):
    devices = netlist.transistors(netlist.read_subcircuits(FLAT), "mixer_core", "xdut.xcore")
    quad = netlist.gated_by(devices, {"lo_p", "lo_n"})
    # ngspice's show cuts names to 21 characters; x1 must not take x12's entry
    shown = [{"name": "m.xdut.xcore.x12.msky"}, {"name": "m.xdut.xcore.x1.msky1"},
             {"name": "m.xdut.xcore.x2.msky1"}, {"name": "m.xdut.xcore.x0.msky1"}][::order]
    assert sorted(entry["name"] for entry in netlist.match_show(quad, shown)) == \
        ["m.xdut.xcore.x1.msky1", "m.xdut.xcore.x2.msky1"]


def test_show_name_missing():
    devices = netlist.transistors(netlist.read_subcircuits(FLAT), "mixer_core", "xdut.xcore")
    quad = netlist.gated_by(devices, {"lo_p", "lo_n"})
    with pytest.raises(MeasurementError, match="1 of 2"):
        netlist.match_show(quad, [{"name": "m.xdut.xcore.x1.msky1"}])


def test_show_name_listed_twice():
    """A repeated entry must not stand in for a device that the listing lacks."""
    devices = netlist.transistors(netlist.read_subcircuits(FLAT), "mixer_core", "xdut.xcore")
    quad = netlist.gated_by(devices, {"lo_p", "lo_n"})
    with pytest.raises(MeasurementError, match="twice"):
        netlist.match_show(quad, [{"name": "m.xdut.xcore.x1.msky1"}, {"name": "m.xdut.xcore.x1.msky1"}])


def test_show_name_ambiguous():
    devices = [{"path": "xdut.xcore.x1", "model": "sky130_fd_pr__nfet_01v8"},
               {"path": "xdut.xcore.x1a", "model": "sky130_fd_pr__nfet_01v8"}]
    with pytest.raises(MeasurementError, match="fits 2"):
        netlist.match_show(devices, [{"name": "m.xdut.xcore.x1"}])


@pytest.mark.parametrize("text, message", [
    (FLAT.replace(".ends\n", ""), "no .ends"),
    (".ends\n", "outside"),
    (FLAT.replace("X1 a_1# lo_p if_p vss", "X1 a_1# lo_p if_p"), "3 terminals"),
    ("+ w=1\n" + FLAT, "continuation"),
])
def test_garbled_netlist(text, message):
    with pytest.raises(MeasurementError, match=message):
        netlist.transistors(netlist.read_subcircuits(text), "mixer_core", "xdut.xcore")


def test_missing_cell(cases):
    with pytest.raises(MeasurementError, match="no .subckt"):
        netlist.transistors(subcircuits_of(cases, "core_schematic.spice"), "absent_core", "xdut.xcore")


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        netlist.core_transistors(tmp_path, "mixer_core", "xdut.xcore")
