* char_rcpair_1: an inverter and a buffer on one input, for hand-checked characterisation of two outputs
* Y follows A inverted, through 10 kohm while it rises and 5 kohm while it falls. Z follows A
* through 4 kohm while it rises and 8 kohm while it falls. Both draw their charge from VDD.
* inner follows A inverted through 1 kohm onto 3 fF, drawing from VDD the same way, so its
* energy is the cell's internal energy, spent on the falling input edge alone. The leakage,
* the input's 5 fF and the 1 Tohm paths at DC are those of char_rcinv_1.
.subckt char_rcpair_1 Y Z A VDD VSS
cin A VSS 5f
rgate A VSS 12e9
edrive drive VSS VDD A 1
efollow follow VSS A VSS 1
bup VDD Y i = max(v(drive,Y), 0) / 10e3
bdown Y VSS i = max(v(Y,drive), 0) / 5e3
bzup VDD Z i = max(v(follow,Z), 0) / 4e3
bzdown Z VSS i = max(v(Z,follow), 0) / 8e3
binnerup VDD inner i = max(v(drive,inner), 0) / 1e3
binnerdown inner VSS i = max(v(inner,drive), 0) / 1e3
cinner inner VSS 3f
rholdy Y drive 1e12
rholdz Z follow 1e12
rholdinner inner drive 1e12
rleak VDD VSS 1.2e9
.ends
