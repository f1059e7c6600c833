* mux2_1 ports, with A0 and A1 reaching the transmission gates directly
.subckt sky130_fd_sc_hd__mux2_1 A0 A1 S VGND VNB VPB VPWR X
XSN sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSP sb S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XT0N A0 sb mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT0P A0 S mid VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XT1N A1 S mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT1P A1 sb mid VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XON X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XOP X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
