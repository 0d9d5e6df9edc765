# char_rcinv_1: an inverter of switched resistors, for hand-checked characterisation
name = "char_rcinv_1"
inputs = ["A"]
outputs = ["Y"]
supplies = ["VDD", "VSS"]

[function]
Y = "!A"
