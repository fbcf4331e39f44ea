* inv_1 with a unit suffix on every size, which birow does not read
.subckt inv_1 A VGND VNB VPB VPWR Y
Xn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65u l=0.15u
Xp Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1u l=0.15u
.ends
