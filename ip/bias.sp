.subckt bias iref g vbn vdd vss

* reference and gate feed
xmref iref iref sref vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=6.2 as=7.65 pd=42.48 ps=53.06 $ eight of m1's fingers at its current density: m1 and mn both copy its threshold mismatch, which falls as the root of its gate area
xmdum vss vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=3.1 as=6 pd=21.24 ps=42.4 $ shorted dummies, an island of two fingers either side of xmref, so that its fingers have poly neighbours on both sides as m1's do
xrref sref vss vss sky130_fd_pr__res_high_po w=50 l=0.52 $ 11.7 ohm, 27.5 times the core's drawn source resistance (0.42 ohm of xrw_s), so that the mirror ratio holds; drawn as four stripes of 12.5 um in parallel
xcvb iref vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, grounds the far end of rg at rf
xrg iref g vss sky130_fd_pr__res_high_po w=0.69 l=64 $ 30 kohm, under 0.1 dB of noise figure in either band; drawn as three stripes in series

* buffer sink bias, a filtered copy of vb
xrbn iref vbn vss sky130_fd_pr__res_high_po w=0.69 l=42 $ 20 kohm, drawn as three stripes in series
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, corner near 2.5 MHz keeps the output swing coupled through the sink's cgd off vb
.ends bias
