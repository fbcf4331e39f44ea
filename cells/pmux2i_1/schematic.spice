* pmux2i_1: Y = !(S ? A1 : A0)
.subckt pmux2i_1 A0 A1 S VGND VNB VPB VPWR Y
* select inverter
Xselect_n S_N S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xselect_p S_N S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* pass devices, an lvt nfet and a pfet for each data input
Xpass0_n A0 S_N P VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xpass0_p A0 S P VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xpass1_n A1 S P VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xpass1_p A1 S_N P VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* restoring inverter
Xrestore_n Y P VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xrestore_p Y P VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
