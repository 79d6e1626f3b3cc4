import re
from pathlib import Path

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


# nets that a bench reaches into

ROOT = Path(__file__).parent.parent

BUFFER = """\
.subckt top vdd vss in out
xb vdd vss in mid buffer
cwire mid vss 5f
xf vdd mid out follower
.ends top
.subckt buffer vdd vss in out
xm1 out in tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xr tail vss vss sky130_fd_pr__res_high_po w=1.41 l=10
cload out vss 10f
.ends buffer
.subckt follower vdd in out
xm2 vdd in out out sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends follower
"""

SWITCHES = """\
* preset
vassist assist 0 pwl(0 1 5n 1 6n 0)
sassist_a xdut.xb.tail xdut.mid assist 0 assist_switch
sassist_b xdut.xf.out
+ xdut.xb.tail assist 0 assist_switch
.model assist_switch sw vt=0.5 vh=0 ron=100 roff=1e15
.control
save v(xdut.xb.in)
.endc
"""


def test_probe_nets_reads_element_lines_only():
    assert netlist.probe_nets(SWITCHES, "xdut") == ["xdut.xb.tail", "xdut.mid", "xdut.xf.out"]


def test_probe_nets_found_at_every_level():
    probes = ["xdut.xb.tail", "xdut.mid", "xdut.xf.out", "xdut.xb.in", "xdut.vss"]
    assert netlist.missing_nets(probes, BUFFER, "top", "xdut") == []


def test_renamed_net_and_wrong_instance_are_missing():
    renamed = BUFFER.replace("tail", "source")
    assert netlist.missing_nets(["xdut.xb.tail", "xdut.mid"], renamed, "top", "xdut") == ["xdut.xb.tail"]
    assert netlist.missing_nets(["xdut.xq.tail", "xdut.xb"], BUFFER, "top", "xdut") == ["xdut.xq.tail", "xdut.xb"]
    # a net of the follower is not a net of the buffer
    assert netlist.missing_nets(["xdut.xb.vdd", "xdut.xf.tail"], BUFFER, "top", "xdut") == ["xdut.xf.tail"]


def test_net_of_a_capacitor_alone_is_found():
    assert netlist.subcircuit_nets(BUFFER)["top"][0] == {"vdd", "vss", "in", "out", "mid"}
    assert netlist.subcircuit_nets(BUFFER)["top"][1] == {"xb": "buffer", "xf": "follower"}


@pytest.mark.parametrize("text, message", [
    (BUFFER.replace(".subckt top", ".subckt other"), "no .subckt top"),
    (BUFFER + ".subckt top a\n.ends top\n", "defined twice"),
    (BUFFER.replace("cwire mid vss 5f", "e1 mid vss in vss 2"), "nets are not known"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        netlist.missing_nets(["xdut.mid"], text, "top", "xdut")


def test_probe_outside_the_instance_fails():
    with pytest.raises(MeasurementError, match="not below"):
        netlist.missing_nets(["xtop.mid"], BUFFER, "top", "xdut")


# The coupling preset's switches sit on the IF buffer's inner nets. ngspice makes a new,
# floating node for a net that does not exist, so a renamed net would leave its switch
# doing nothing in a run that still passes.
def test_every_preset_net_is_in_the_schematic():
    stimulus = (ROOT / "benches" / "stimulus.inc").read_text()
    probes = netlist.probe_nets(stimulus, "xdut")
    assert len(probes) >= 5
    cells = "".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice")))
    assert netlist.missing_nets(probes, cells, "rhizo_mixer", "xdut") == []
    renamed = re.sub(r"\bfgr\b", "follower_gate", cells)
    assert netlist.missing_nets(probes, renamed, "rhizo_mixer", "xdut") == ["xdut.xib.fgr"]
