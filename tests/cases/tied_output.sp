* inv_1 ports, but Y is held low by an always-on NMOS
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMK Y VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
