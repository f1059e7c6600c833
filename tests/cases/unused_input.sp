* nand3_1 ports, with C on a gate whose channel shorts VGND to itself
.subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNA Y A sa VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB sa B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNC VGND C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
