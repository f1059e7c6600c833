* inv_1 subcircuit name, but only a tie-high output and no input
.subckt sky130_fd_sc_hd__inv_1 VGND VNB VPB VPWR Y
XMP Y VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
