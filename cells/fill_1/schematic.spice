* fill_1: rails and wells only
.subckt fill_1 VGND VNB VPB VPWR
.ends
