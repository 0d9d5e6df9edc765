* Test case written for the upset bench: a two-stage cell in the form that
* resistance extraction writes, with net pieces NET__*. Net mid has three drain
* pieces of different areas, and net pn has drains of both types.
.subckt upset_rc_cell X A VDD VSS
X0 mid__t0 A VSS__t0 VSS__t0 sg13_lv_nmos ad=0.10p pd=1u as=0.20p ps=1u w=0.5u l=0.13u
X1 mid__t1 A VDD__t0 VDD__t0 sg13_lv_pmos ad=0.30p pd=1u as=0.30p ps=1u w=1u l=0.13u
X2 mid__t1 A VDD__t0 VDD__t0 sg13_lv_pmos ad=0.05p pd=1u as=0.30p ps=1u w=1u l=0.13u
X3 X__t0 mid VSS__t0 VSS__t0 sg13_lv_nmos ad=0.20p pd=1u as=0.20p ps=1u w=0.5u l=0.13u
X4 X__t1 mid VDD__t0 VDD__t0 sg13_lv_pmos ad=0.40p pd=1u as=0.40p ps=1u w=1u l=0.13u
X5 stack A VSS VSS sg13_lv_nmos ad=0.10p pd=1u as=0.10p ps=1u w=0.5u l=0.13u
Rw0 mid__t0 mid 12.5
Rw1 mid__t1 mid 3.2
Rw2 X__t0 X 20
Rw3 X__t1 X 20
Rw4 VSS__t0 VSS 1
Rw5 VDD__t0 VDD 1
Cw0 mid VSS 1.2e-16
.ends
