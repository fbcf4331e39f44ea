# the pass devices at the width of the source schematic's sizing
[[widen]]
model = "nfet_01v8_lvt"
w = 0.42
to = 0.65
reason = "the pass devices carry P up to the restoring inverter's switching point"
