[[widen]]
model = "nfet_01v8_lvt"
w = 0.42
too = 0.65
reason = "the pass devices"
