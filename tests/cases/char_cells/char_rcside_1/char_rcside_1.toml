# char_rcside_1: an inverter whose drive strength follows three side inputs, and an AND of
# those inputs, for hand-checked timing groups of a cell with more than three inputs
name = "char_rcside_1"
inputs = ["A", "B", "C", "D"]
outputs = ["Y", "Z"]
supplies = ["VDD", "VSS"]

[function]
Y = "!A"
Z = "B & C & D"
