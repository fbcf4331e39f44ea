# a tap with two contacts a side, whose implant comes within 0.38 um of the rows272 implant edge
name = "tap_1"
ports = ["VGND", "VPWR"]
class = "CORE WELLTAP"
symmetry = "X Y"

[[tap]]
side = "n"
column = 0
contacts = 2

[[tap]]
side = "p"
column = 0
contacts = 2
