import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import netlist_spice  # noqa: E402

LIBRARY = """\
* two cells and a filler
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__and2b_1 A_N B VGND VNB VPB VPWR X
X0 a_1# A_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 a_1# A_N VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 X B a_1# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
"""

NETLIST = """\
module wake_sequencer (bias_ok, clamp, clk, gain, gsel, pd, ready);
 input bias_ok;
 output clamp;
 input clk;
 output gain;
 input gsel;
 input pd;
 output ready;

 wire \\gate[0] ;

 sky130_fd_sc_hd__and2b_1 clock_gate (.A_N(pd),
    .B(clk),
    .X(\\gate[0] ));
 sky130_fd_sc_hd__inv_1 \\out$1  (.A(\\gate[0] ),
    .Y(clamp));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 assign ready = bias_ok;
 assign gain = gsel;
endmodule
"""

EXPECTED = """\
* wake_sequencer_sc from routed.v
* 2 cells with devices, 1 without (fill, tap) left out

.subckt wake_sequencer_sc vdda vssa clk pd bias_ok gsel clamp ready gain
xclock_gate pd clk vssa vssa vdda vdda n_gate_0_ sky130_fd_sc_hd__and2b_1
xout_1 n_gate_0_ vssa vssa vdda vdda clamp sky130_fd_sc_hd__inv_1
.ends wake_sequencer_sc

.subckt sky130_fd_sc_hd__and2b_1 A_N B VGND VNB VPB VPWR X
X0 a_1# A_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 a_1# A_N VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 X B a_1# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(LIBRARY)
    return netlist_spice.read_cell_library(path)


def convert(tmp_path, library, text):
    path = tmp_path / "routed.v"
    path.write_text(text)
    return netlist_spice.convert(str(path), library, "wake_sequencer", "wake_sequencer_sc")


def test_two_cells(tmp_path, library):
    assert convert(tmp_path, library, NETLIST) == EXPECTED


def test_cell_without_spice_fails(tmp_path, library):
    text = NETLIST.replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2")
    with pytest.raises(netlist_spice.NetlistError, match="no SPICE view"):
        convert(tmp_path, library, text)


def test_wrong_ports_fail(tmp_path, library):
    text = NETLIST.replace(" input pd;\n", "").replace("clk, pd,", "clk,")
    with pytest.raises(netlist_spice.NetlistError, match="ports"):
        convert(tmp_path, library, text)


def test_netlist_without_gain_fails(tmp_path, library):
    text = NETLIST.replace(" output gain;\n input gsel;\n", "").replace(" gain, gsel,", "")
    text = text.replace(" assign gain = gsel;\n", "")
    with pytest.raises(netlist_spice.NetlistError, match="ports"):
        convert(tmp_path, library, text)


def test_unknown_pin_fails(tmp_path, library):
    text = NETLIST.replace(".Y(clamp)", ".Z(clamp)")
    with pytest.raises(netlist_spice.NetlistError, match="pins"):
        convert(tmp_path, library, text)


def test_missing_module_fails(tmp_path, library):
    with pytest.raises(netlist_spice.NetlistError, match="not found"):
        convert(tmp_path, library, NETLIST.replace("module wake_sequencer", "module other"))
