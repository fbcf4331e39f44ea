* cplxor2_1: X = A ^ B, Y = !(A ^ B), from both polarities of A and B
.subckt cplxor2_1 A A_N B B_N VGND VNB VPB VPWR X Y
* pass devices: N1 = A ^ B, N2 = !(A ^ B)
Xpass1 A B_N N1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xpass2 A_N B N1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xpass3 A B N2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xpass4 A_N B_N N2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* cross-coupled keepers: the pass node driven low turns on the other node's pull-up
Xkeep1 N1 N2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
Xkeep2 N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
* restoring inverters
Xrestore_x_n X N2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xrestore_x_p X N2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
Xrestore_y_n Y N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xrestore_y_p Y N1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
.ends
