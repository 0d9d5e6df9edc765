# vlog_xor2_1: a two-input XOR for the Verilog writer's tests
name = "vlog_xor2_1"
inputs = ["A", "B"]
outputs = ["X"]
supplies = ["VDD", "VSS"]

[function]
X = "A ^ B"
