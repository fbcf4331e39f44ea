* pmux2i_1 at the sizes of its sticks.toml, before tuning
.subckt pmux2i_1 A0 A1 S VGND VNB VPB VPWR Y
* select inverter
Xselect_n S_N S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xselect_p S_N S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* pass devices
Xpass0 A0 S_N P VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xpass1 A1 S P VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* restoring inverter
Xrestore_n Y P VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xrestore_p Y P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
