[[widen]]
model = "nfet_01v8_lvt"
w = 0.42
to = 0.42
reason = "the pass devices"
