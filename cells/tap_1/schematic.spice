* tap_1: the substrate tied to VGND and the nwell to VPWR, for the tapless cells around it
.subckt tap_1 VGND VPWR
.ends
