* vlog_xor2_1: ports only, for the Verilog writer's tests
.SUBCKT vlog_xor2_1 X A B VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
.ENDS
