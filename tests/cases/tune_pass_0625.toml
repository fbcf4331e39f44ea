# the pass devices as wide as their poly contacts allow (licon.14)
[[widen]]
model = "nfet_01v8_lvt"
w = 0.42
to = 0.625
reason = "the pass devices carry P up to the restoring inverter's switching point"
