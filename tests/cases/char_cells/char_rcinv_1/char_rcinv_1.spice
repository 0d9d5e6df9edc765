* char_rcinv_1: an inverter of ideal sources and resistors, for hand-checked characterisation
* drive follows the input inverted, with no delay. The output follows drive as a plain RC,
* through 10 kohm while it rises and 5 kohm while it falls, and its charge comes from VDD.
* inner follows drive through 1 kohm onto 3 fF, drawing from VDD the same way, so its
* energy is the cell's internal energy. 1.2 Gohm across the supply leaks 1.2 nW at 1.2 V,
* and 12 Gohm from A to VSS leaks 120 pW more while A is high, as gate leakage would.
* A carries 5 fF besides. The 1 Tohm resistors only give Y and inner a path at DC.
.subckt char_rcinv_1 Y A VDD VSS
cin A VSS 5f
rgate A VSS 12e9
edrive drive VSS VDD A 1
bup VDD Y i = max(v(drive,Y), 0) / 10e3
bdown Y VSS i = max(v(Y,drive), 0) / 5e3
binnerup VDD inner i = max(v(drive,inner), 0) / 1e3
binnerdown inner VSS i = max(v(inner,drive), 0) / 1e3
cinner inner VSS 3f
rholdy Y drive 1e12
rholdinner inner drive 1e12
rleak VDD VSS 1.2e9
.ends
