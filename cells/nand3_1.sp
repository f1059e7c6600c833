.subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y
* pull-up, three parallel PMOS
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPC Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
* pull-down stack, A nearest the output
XNA Y A sa VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB sa B sb VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNC sb C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
