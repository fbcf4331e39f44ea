# rows333 with a 0.50 um site over its 0.48 um x pin tracks
name = "rows333"
row_height = 3.33
site = "birow_r333_site"
site_width = 0.50
rail_width = 0.48
rail_width_reason = "the width of the met1 followpin that the power grid draws over every row, so a cell rail never sticks out of it"
pin_tracks_x = { offset = 0.24, pitch = 0.48 }
pin_tracks_y = { offset = 0.185, pitch = 0.37 }
met1_pitch = { x = 0.37, y = 0.37 }
nwell_edge = 1.665
nwell_edge_reason = "half the row, so the tuning pass has the same 0.3 um of extra room above the n devices and below the p devices"
nwell_overhang = 0.19
implant_edge = 1.665
implant_edge_reason = "at the nwell edge, half the row, so each implant covers its own well's half"
diffusion_margin = 0.235
strap = { layer = "met2", net = "VDDL", y = 0.925, width = 0.30, reason = "wide enough for a via1 with its met2 end enclosure and centred on a met1 track below the 1.87 um top of the VDDL well; not yet tried against drc, because no cell carries the strap before the shifter is drawn" }
tap_policy = { kind = "tapless", tap_cell = "tap_1", distance = 15.0 }
