* mux2_1 with both transmission gates on while S is high, output at the gate junction
.subckt sky130_fd_sc_hd__mux2_1 A0 A1 S VGND VNB VPB VPWR X
* select inverter
XSN sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSP sb S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* data inverters
XA0N a0b A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA0P a0b A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XA1N a1b A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA1P a1b A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* transmission gates: S on both NMOS gates, sb on both PMOS gates
XT0N a0b S X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT0P a0b sb X VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XT1N a1b S X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT1P a1b sb X VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
