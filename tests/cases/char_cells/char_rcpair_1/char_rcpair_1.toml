# char_rcpair_1: an inverter and a buffer of switched resistors on one input
name = "char_rcpair_1"
inputs = ["A"]
outputs = ["Y", "Z"]
supplies = ["VDD", "VSS"]

[function]
Y = "!A"
Z = "A"
