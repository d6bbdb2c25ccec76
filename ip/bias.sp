.subckt bias iref g vbn vdd vss

* reference and gate feed
xmref iref iref sref vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.55 as=3 pd=10.62 ps=21.2 $ two of m1's fingers, m1 then carries iref times half its finger count
xmdum vss vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=3.1 as=6 pd=21.24 ps=42.4 $ shorted dummies, an island of two fingers either side of xmref, so that its fingers have poly neighbours on both sides as m1's do
xrref sref vss vss sky130_fd_pr__res_high_po w=12.5 l=0.52 $ 47 ohm, 110 times the core's drawn source resistance (0.42 ohm of xrw_s), so that the mirror ratio holds
xcvb iref vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, grounds the far end of rg at rf
xrg iref g vss sky130_fd_pr__res_high_po w=0.69 l=64 $ 30 kohm, under 0.1 dB of noise figure in either band; drawn as three stripes in series

* buffer sink bias, a filtered copy of vb
xrbn iref vbn vss sky130_fd_pr__res_high_po w=0.69 l=42 $ 20 kohm, drawn as three stripes in series
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, corner near 2.5 MHz keeps the output swing coupled through the sink's cgd off vb
.ends bias
