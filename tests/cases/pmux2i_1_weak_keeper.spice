* pmux2i_1 with a keeper and a standard-Vt A1 pass device, too weak at fs, 0.6 V
.subckt birow_r333__pmux2i_1 A0 A1 S VGND VNB VPB VPWR Y
Xselect_n S_N S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xselect_p S_N S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xpass0 A0 S_N P VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
Xpass1 A1 S P VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
Xrestore_n Y P VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xrestore_p Y P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
Xkeeper P Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1
.ends
