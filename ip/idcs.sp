.subckt idcs g s d vdd vss

* input device, 220 fingers of 5 um at minimum length: gm about 160 mS at 11 mA (110 times iref)
xm1 x g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=1100 nf=220 ad=159.5 as=159.5 pd=1227.6 ps=1227.6

* cascode with its gate on vdd, 200 fingers: gm2 about 160 mS holds x low against m1's miller feedback,
* and m1 keeps about 0.9 V of vds at tt
xm2 d vdd x vss sky130_fd_pr__nfet_01v8 l=0.15 w=1000 nf=200 ad=145 as=145 pd=1116 ps=1116

* cex 0.18 pF: trims gm*ls/ct against the shunt loading at g; kept small because every bit of
* capacitance at g lowers the high-band gate swing and raises m1's share of the noise figure
* (bottom plate on s)
xcex g s sky130_fd_pr__cap_mim_m3_1 w=9.25 l=9.25

* estimated wiring, removed once drawn (s includes the bottom plate of cex)
cw_g g vss 20f
cw_s s vss 21f
cw_x x vss 10f
.ends idcs
