.subckt sky130_fd_sc_hd__ebufn_2 A TE_B VGND VNB VPB VPWR Z
* instance names as in the kit netlist; ab is !A, te is !TE_B
* input inverters
X3 ab A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
X7 ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 VPWR TE_B te VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
X0 VGND TE_B te VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output pull-up: TE_B devices at the rail, data devices at Z
X6 VPWR TE_B pu VPB sky130_fd_pr__pfet_01v8 w=0.94 l=0.15
X10 pu TE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.94 l=0.15
X4 Z ab pu VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X8 pu ab Z VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
* output pull-down: data devices at Z, enable devices at the rail
X1 pd ab Z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X11 Z ab pd VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 VGND te pd VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X9 pd te VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
