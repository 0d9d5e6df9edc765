* char_rcside_1: an inverter whose resistances follow the side inputs, and an AND of them,
* for hand-checked timing groups of a cell with more than three inputs.
* Y follows A inverted. It rises through 5 kohm times (1 + B + 2 C + 4 D) and falls through
* 5 kohm times (8 - B - 2 C - 4 D), with each side input counted as 1 when high, so the
* rise is slowest with B, C and D high and the fall with all three low. Z follows the AND
* of B, C and D through 4 kohm both ways. Every input carries 5 fF, 1.2 Gohm leaks across
* the supply, and the 1 Tohm resistors only give Y and Z a path at DC.
.subckt char_rcside_1 Y Z A B C D VDD VSS
ca A VSS 5f
cb B VSS 5f
cc C VSS 5f
cd D VSS 5f
edrive drive VSS VDD A 1
bweight weight VSS v = (v(B) + 2 * v(C) + 4 * v(D)) / v(VDD)
bup VDD Y i = max(v(drive,Y), 0) / (5e3 * (1 + v(weight)))
bdown Y VSS i = max(v(Y,drive), 0) / (5e3 * (8 - v(weight)))
band all VSS v = v(VDD) * (v(B) / v(VDD)) * (v(C) / v(VDD)) * (v(D) / v(VDD))
bzup VDD Z i = max(v(all,Z), 0) / 4e3
bzdown Z VSS i = max(v(Z,all), 0) / 4e3
rholdy Y drive 1e12
rholdz Z all 1e12
rleak VDD VSS 1.2e9
.ends
