# lef_demo cell description, a drawn test cell for the LEF writer
name = "lef_demo"
inputs = ["A"]
outputs = ["X"]
supplies = ["VDD", "VSS"]

[function]
X = "!A"
