* inv_1 with the kit's 5 V nfet, which birow does not place
.subckt inv_1 A VGND VNB VPB VPWR Y
Xn Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
Xp Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
