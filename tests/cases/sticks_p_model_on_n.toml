# test case: a pfet on the n side of the row
name = "inv_1"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
class = "CORE"
pins = { A = "input", Y = "output" }

[[strip]]
side = "n"
model = "pfet_01v8"
w = 0.65
l = 0.15
nodes = ["VGND", "A", "Y"]
