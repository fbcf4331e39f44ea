# li.1 with its value written as a string
[[rule]]
name = "li.1"
kind = "width"
layers = ["li"]
value = "0.17"
