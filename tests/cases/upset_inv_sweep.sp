* Charge sweep on the output of sg13g2_inv_1, written apart from the upset bench
* The strike is the kit's EXP source (rise 5 ps, fall 50 ps from 20 ps), which
* gives Ipk * (exp(-t/50p) - exp(-t/5p)) and a charge of Ipk * 45 ps. The charge
* steps by 0.5 fC, and the first charge whose strike takes Y across VDD/2 is
* printed. The node's capacitance (AC admittance at 1 GHz) and the current that
* restores it with Y held at VDD/2 are printed for the hand estimate.
* Models and the cell come through the sourcepath of the kit's .spiceinit.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

Vdd vdd 0 1.2
Vss vss 0 0
Va a 0 0
X1 y a vdd vss sg13g2_inv_1
Cload y 0 4f
Idown y 0 EXP(0 0 20p 5p 20p 50p)
Iup 0 y EXP(0 0 20p 5p 20p 50p) AC 0

* A second inverter on the same input, its output held at VDD/2
X2 yh a vdd vss sg13g2_inv_1
Vhalf yh 0 0.6

.control
set noaskquit

* A = 0: Y is high, and the strike pulls it down
let q = 2
while q < 80
  let ipk = q * 1e-15 / 45e-12
  alter @idown[exp] = [ 0 $&ipk 20p 5p 20p 50p ]
  tran 1p 1n 0 1p
  meas tran ymin MIN v(y) from=20p to=1n
  if ymin < 0.6
    echo "SWEEP down $&q"
    destroy all
    break
  end
  destroy all
  let q = q + 0.5
end
alter @idown[exp] = [ 0 0 20p 5p 20p 50p ]

* A = 1: Y is low, and the strike pulls it up
alter va dc = 1.2
let q = 2
while q < 80
  let ipk = q * 1e-15 / 45e-12
  alter @iup[exp] = [ 0 $&ipk 20p 5p 20p 50p ]
  tran 1p 1n 0 1p
  meas tran ymax MAX v(y) from=20p to=1n
  if ymax > 0.6
    echo "SWEEP up $&q"
    destroy all
    break
  end
  destroy all
  let q = q + 0.5
end
alter @iup[exp] = [ 0 0 20p 5p 20p 50p ]

* Node capacitance and restoring current in both states
alter @iup[acmag] = 1
alter va dc = 0
ac lin 1 1e9 1e9
let cnode = imag(1 / v(y)) / (2 * pi * 1e9)
echo "CNODE high $&cnode"
destroy all
op
let irest = abs(i(vhalf))
echo "IREST high $&irest"
destroy all
alter va dc = 1.2
ac lin 1 1e9 1e9
let cnode = imag(1 / v(y)) / (2 * pi * 1e9)
echo "CNODE low $&cnode"
destroy all
op
let irest = abs(i(vhalf))
echo "IREST low $&irest"
destroy all
echo "SWEEP done"
quit
.endc
.end
