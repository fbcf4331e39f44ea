[[widen]]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 0.42
to = 0.65
reason = "the pass devices, named with the kit's prefix"
