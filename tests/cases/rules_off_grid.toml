# li.1 0.001 um off the 0.005 um grid
[[rule]]
name = "li.1"
kind = "width"
layers = ["li"]
value = 0.171
