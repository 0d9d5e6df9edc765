* ig_xor2_1 ports only, for the deck tests
.subckt ig_xor2_1 X A B VDD VSS
.ends ig_xor2_1
