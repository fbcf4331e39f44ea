# nand2: a series nfet stack and parallel pfets; Y sits on columns 0 and 4, which only a route would join
name = "nand2_1"
ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
class = "CORE"
symmetry = "X Y"
pins = { A = "input", B = "input", Y = "output" }

[[strip]]
side = "n"
model = "nfet_01v8"
w = 0.65
l = 0.15
nodes = ["VGND", "A", "stack", "B", "Y"]

[[strip]]
side = "p"
model = "pfet_01v8"
w = 1.0
l = 0.15
nodes = ["Y", "A", "VPWR", "B", "Y"]

[[input]]
net = "A"
column = 1
track = 3

[[input]]
net = "B"
column = 3
track = 3
