* two-ports with known answers for the rfmeas tests

* matched 6 dB pi attenuator
.subckt att6 in out
.param k = {pwr(10, 0.3)}
rshunt1 in 0 {50 * (k + 1) / (k - 1)}
rseries in out {50 * (k * k - 1) / (2 * k)}
rshunt2 out 0 {50 * (k + 1) / (k - 1)}
.ends att6

* the same attenuator behind a series 10 nH, so its noise figure rises with frequency
.subckt l_att6 in out
lseries in a 10n
xatt a out att6
.ends l_att6

* unmatched pi with a series resonance at 900 MHz
.subckt pi_lc in out
rshunt1 in 0 100
rseries in a 40
lseries a b 20n
cseries b out {1 / (pwr(2 * 3.141592653589793 * 900e6, 2) * 20e-9)}
rshunt2 out 0 300
.ends pi_lc

* transconductor into a tank at 1.5 GHz; the leak keeps S12 just above zero
.subckt amp in out
rin in 0 50
gmain out 0 in 0 0.1
rtank out 0 200
ltank out 0 5n
ctank out 0 {1 / (pwr(2 * 3.141592653589793 * 1.5e9, 2) * 5e-9)}
rleak out in 1meg
.ends amp

* memoryless cubic with a matched input, IIP3 -10 dBm, and an optional decaying ring
.subckt cubic in out a1=4 a3=-533.3333333333 ring=0
rin in 0 50
bout out 0 v = {a1} * v(in) + {a3} * v(in) * v(in) * v(in) + {ring} * exp(-time / 20e-9) * sin(2 * 3.141592653589793 * 903e6 * time)
.ends cubic
