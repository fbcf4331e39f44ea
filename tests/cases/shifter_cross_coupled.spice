* A plain cross-coupled level shifter under the library's name, for the shifter bench's tests: it converts from
* 0.6 V at tt, but its lvt pull-downs cannot overcome the latch from a 0.15 V swing.
.subckt birow_r333__lsbuf_lh_1 A VDDL VGND VNB VPB VPWR X
Xinv_n AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xinv_p AN A VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xpull_a Q A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
Xpull_an QN AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
Xlatch_q QN Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1
Xlatch_qn Q QN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1
Xout_n X Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xout_p X Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
