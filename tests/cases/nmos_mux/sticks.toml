# The two-nMOS pass mux that pmux2i_1 was first drawn as, kept for the tuning tests: it holds lvt and hvt strips
# whose widening the rules stop. The cell itself is now a transmission-gate mux, and its notes say why.

name = "pmux2i_1"
ports = ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"]
class = "CORE"
symmetry = "X Y"
pins = { A0 = "input", A1 = "input", S = "input", Y = "output" }

# columns: select inverter 0 to 2, pass devices 3 to 7, restoring inverter 8 to 10

[[strip]]
side = "n"
model = "nfet_01v8"
w = 0.42
l = 0.15
column = 0
nodes = ["VGND", "S", "S_N"]

[[strip]]
side = "p"
model = "pfet_01v8"
w = 0.42
l = 0.15
column = 0
nodes = ["VPWR", "S", "S_N"]

[[strip]]
side = "n"
model = "nfet_01v8_lvt"
w = 0.42
l = 0.15
column = 3
nodes = ["A0", "S_N", "P", "S", "A1"]

[[strip]]
side = "n"
model = "nfet_01v8"
w = 0.65
l = 0.15
column = 8
nodes = ["VGND", "P", "Y"]

[[strip]]
side = "p"
model = "pfet_01v8_hvt"
w = 0.42
l = 0.15
column = 8
nodes = ["VPWR", "P", "Y"]

[[input]]
net = "S"
column = 0
track = 3

# each pass gate takes its contact over the diffusion column beside it, clear of the P wire between them

[[route]]
net = "S_N"
columns = [2, 3]
track = 3

[[route]]
net = "S"
columns = [0, 7]
track = 4
layer = "met1"

# P lands on the restoring inverter's gate above its contact, since an mcon cannot sit on a poly contact

[[route]]
net = "P"
columns = [5, 9]
track = 5
layer = "met1"
