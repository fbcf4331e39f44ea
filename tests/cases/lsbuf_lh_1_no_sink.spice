* lsbuf_lh_1's schematic with its sink taken out, for the shifter bench's tests: nothing pulls OB low again
* once A has been high, so the stage latches high.
.subckt birow_r333__lsbuf_lh_1 A VDDL VGND VNB VPB VPWR X
* input branch: A sets the current that the pfet mirror copies three times onto OB
Xinput D1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
Xinput_diode D1 D1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xinput_mirror OB D1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=3
* reference branch: the same input device held on by VDDL, copied once onto OB as the pull-down
Xref P6 VDDL VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
Xref_diode P6 P6 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xref_mirror N9 P6 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xsink_diode N9 N9 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
* output buffer
Xbuffer1_n XN OB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xbuffer1_p XN OB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xbuffer2_n X XN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xbuffer2_p X XN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
