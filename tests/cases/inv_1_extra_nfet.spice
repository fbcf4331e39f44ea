* inv_1 with a second nfet in parallel
.subckt inv_1 A VGND VNB VPB VPWR Y
Xn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
