# li.1 without its value
[[rule]]
name = "li.1"
kind = "width"
layers = ["li"]
