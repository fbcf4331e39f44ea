# test case: the output pin has no direction
name = "inv_1"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
class = "CORE"
pins = { A = "input" }

[[strip]]
side = "n"
model = "nfet_01v8"
w = 0.65
l = 0.15
nodes = ["VGND", "A", "Y"]

[[input]]
net = "A"
column = 0
track = 3
