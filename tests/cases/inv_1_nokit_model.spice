* inv_1 with an nfet model that no kit has
.subckt inv_1 A VGND VNB VPB VPWR Y
Xn Y A VGND VNB sky130_fd_pr__nfet_nokit w=0.65 l=0.15
Xp Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
