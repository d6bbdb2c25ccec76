.subckt tank d vdd bkb bk_on lft_on hft_on vss

* cfix 0.2 pF: with the cascode drain, the follower gate, the three off banks and the drawn wiring
* at d (most of it m2's drain columns beside its source columns) it puts the 2 GHz mode's peak near
* 1935 MHz at tt with ld at 2.57 nH
xcfix d fx sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0

* about 400 ohm under cfix (one stripe of 1.41 um): de-qs the high band alone, since its loss grows
* with frequency squared. it takes nearly 2 dB of gain from the high band, whose iip3 is set at the
* output at ss_cold, and almost none from the low band. with the smaller cfix, wcr is near 1 at 2 GHz,
* so the branch adds only about 0.1 pF to the tank, and its parallel loss (about 800 ohm) is a little
* more than the old 0.56 pF and 20 ohm gave (about 1000 ohm), which holds the high band's gain at
* ss_cold where its iip3 is set
xrfix fx vss vss sky130_fd_pr__res_high_po w=1.41 l=0.52

* cbank 9.17 pF: switched in for the low band, about four times the high-band total. it puts the
* low band's peak near 920 MHz at tt, above the centre, so that at 125 C the high mim corner loses
* as much at 1000 MHz as the low mim corner loses at 800 MHz
xcbank d m sky130_fd_pr__cap_mim_m3_1 w=67.7 l=67.7

* about 1.2 ohm in series with the bank: the low band's own de-q, so its gain and q match the high band's.
* 80 stripes of 5.73 um (0.52 um is the shortest body that the rules allow); the ten added with the
* ft banks give back the off banks' loss at the hot corners
xrbank m bk vss sky130_fd_pr__res_high_po w=458.4 l=0.52

* bank switch, 200 fingers of 5 um: 0.6 ohm, so little of the tank voltage appears across it at vds = 0,
* where the model's odd-order distortion grows with that voltage and had bent the low-band im3 slope to 2.4.
* fingers of 7 um or more give nan channel noise at vds = 0 in the kit's model (ff, -40 C)
xmbk bk gbk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1000 nf=200 ad=155 as=160.8 pd=1062 ps=1104.32

* gate feed of the bank switch, about 19 kohm
xrgbk bk_on gbk vss sky130_fd_pr__res_high_po w=0.35 l=20

* bank-node bias, about 117 kohm from bkb and 111 kohm to vss: while the switch is off its drain
* sits at 0.485 vdd and the tank swing rides about it. the swing at -10 dBm at ff_cold_caplow is
* wider than 2.1 V peak to peak, and 3 % below vdd/2 its peak stays under the stress rows' 2.1 V
* with the junction's low point under 0.11 V forward. 57 kohm thevenin keeps the old settling after
* a toggle. each arm is drawn as two stripes in series
xrbkt bkb bk vss sky130_fd_pr__res_high_po w=0.35 l=123.6
xrbkb bk vss vss sky130_fd_pr__res_high_po w=0.35 l=116.4

* low ft bank, 5.75 pF: beside cbank it puts the tank's peak near 755 MHz at tt, below the centre,
* because a lower tank eases the low ft mode's match at 729 MHz a little
xclft d ml sky130_fd_pr__cap_mim_m3_1 w=53.6 l=53.6

* low ft switch, 86 fingers of 5 um: about 1.4 ohm, so wcr stays near 0.03 as for mbk. its gate
* feed and bank-node bias are those of mbk
xmlft ml glft vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=430 nf=86 ad=68.1 as=68.1 pd=467.24 ps=467.24
xrglft lft_on glft vss sky130_fd_pr__res_high_po w=0.35 l=20
xrlftt bkb ml vss sky130_fd_pr__res_high_po w=0.35 l=123.6
xrlftb ml vss vss sky130_fd_pr__res_high_po w=0.35 l=116.4

* high ft bank, about 2.0 pF: alone with cfix it moves the high band's tank to 1472 MHz
xchft d mh sky130_fd_pr__cap_mim_m3_1 w=31.75 l=31.75

* high ft switch, 70 fingers of 5 um: about 1.7 ohm, wcr near 0.03 at 1472 MHz. its gate feed and
* bank-node bias are those of mbk
xmhft mh ghft vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=350 nf=70 ad=55.7 as=55.7 pd=382.28 ps=382.28
xrghft hft_on ghft vss sky130_fd_pr__res_high_po w=0.35 l=20
xrhftt bkb mh vss sky130_fd_pr__res_high_po w=0.35 l=123.6
xrhftb mh vss vss sky130_fd_pr__res_high_po w=0.35 l=116.4

* bkb feeds the three bank-node dividers. it is tied to vdd in the macro, and is the one net to
* pull to vss for a power-down, since an on switch draws its divider's top arm
xcbkb bkb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* de-q resistor, about 260 ohm: sets the loaded q near 3.5 so that s21 holds across each band at the mim corners
xrdeq d vdd vss sky130_fd_pr__res_high_po w=5 l=2.72
.ends tank
