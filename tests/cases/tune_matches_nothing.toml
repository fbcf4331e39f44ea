[[widen]]
model = "nfet_01v8_lvt"
w = 0.42
to = 0.625
reason = "the pass devices"

[[widen]]
model = "nfet_01v8_lvt"
w = 0.5
to = 0.625
reason = "no device of the mux is 0.5 um wide"
