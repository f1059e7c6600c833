* inv_1 with the NMOS width given as negative
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=-0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
