.subckt idcs g s d vdd vss

* input device, 220 fingers of 5 um at minimum length: gm about 160 mS at 11 mA (27.5 times iref)
* drawn as four rows of 55 with shared contact columns; junction areas and perimeters, gate edges
* included, are the drawn columns'
xm1 x g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=1100 nf=220 ad=173.4 as=173.4 pd=1189.36 ps=1189.36

* cascode with its gate on vdd, 1000 um: gm2 about 160 mS holds x low against m1's miller feedback,
* and m1 keeps about 0.9 V of vds at tt; 100 fingers of 10 um halve the extracted device count
* for 2.7 ohm of gate resistance, which its ac-grounded gate tolerates
xm2 d vdd x vss sky130_fd_pr__nfet_01v8 l=0.15 w=1000 nf=100 ad=160.8 as=155 pd=1072.16 ps=1031

* cex 0.255 pF: with the loop cut to about 12.3 nH it holds the low band's input resonance and lowers
* the input's q, which widens the high band's match over the mim corners; the noise figure pays for it,
* since every bit of capacitance at g lowers the high-band gate swing. the drawn gate bars beside m1's
* source straps add about 70 fF more from g to s (bottom plate on s)
xcex g s sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3
.ends idcs
