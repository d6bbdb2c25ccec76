.subckt tank d vdd lb_on vss

* cfix 0.95 pF: with the cascode drain, the follower gate and the off bank it tunes ld (2.6 nH) to 2 GHz
xcfix d vss sky130_fd_pr__cap_mim_m3_1 w=21.61 l=21.61

* cbank 9.89 pF: switched in for the low band, about four times the high-band total, moves the peak to 900 MHz
xcbank d m sky130_fd_pr__cap_mim_m3_1 w=70.16 l=70.16

* about 2 ohm in series with the bank: the low band's own de-q, so its gain and q match the high band's
xrbank m bk vss sky130_fd_pr__res_high_po w=285.7 l=0.5

* bank switch, 200 fingers of 5 um: 0.6 ohm, so little of the tank voltage appears across it at vds = 0,
* where the model's odd-order distortion grows with that voltage and had bent the low-band im3 slope to 2.4
xmbk bk gbk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1000 nf=200 ad=145 as=145 pd=1116 ps=1116

* gate feed of the bank switch, about 19 kohm
xrgbk lb_on gbk vss sky130_fd_pr__res_high_po w=0.35 l=20

* holds the bank node at vdd while the switch is off, so its junction stays reverse biased under the tank swing
xrbk vdd bk vss sky130_fd_pr__res_high_po w=0.35 l=60

* de-q resistor, about 260 ohm: sets the loaded q near 3.5 so that s21 holds across each band at the mim corners
xrdeq d vdd vss sky130_fd_pr__res_high_po w=5 l=2.72

* estimated wiring, removed once drawn (m includes the bottom plate of cbank)
cw_d d vss 30f
cw_bank m vss 99f
.ends tank
