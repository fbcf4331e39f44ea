# a test cell tied to the VDDL strap: an inverter on A, and beside it an nfet from Y to VGND whose gate is VDDL
name = "strap_tie"
ports = ["A", "VDDL", "VGND", "VNB", "VPB", "VPWR", "Y"]
class = "CORE"
symmetry = "X Y"
pins = { A = "input", Y = "output" }

[[strip]]
side = "n"
model = "nfet_01v8"
w = 0.42
l = 0.15
nodes = ["VGND", "A", "Y", "VDDL", "VGND"]

[[strip]]
side = "p"
model = "pfet_01v8"
w = 0.42
l = 0.15
nodes = ["VPWR", "A", "Y"]

[[input]]
net = "A"
column = 0
track = 3

[[strap]]
column = 3
