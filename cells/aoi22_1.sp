.subckt sky130_fd_sc_hd__a22oi_1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
* pull-up: A1 parallel A2, in series with B1 parallel B2
X1 pu A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 VPWR A1 pu VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X5 Y B2 pu VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X7 pu B1 Y VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
* pull-down: A1 over A2 and B1 over B2, A1 and B1 nearest the output
X6 Y A1 na VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 na A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X0 nb B1 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 VGND B2 nb VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
