.subckt gatecap lg g msw_on vss

* cs 0.84 pF: in series with the loop in the high band, it moves the input resonance from 900 MHz
* to 2 GHz; extraction adds about 5% across its plates (bottom plate on lg)
xcs b lg sky130_fd_pr__cap_mim_m3_1 w=20.45 l=20.45

* bypass switch, 6 fingers of 5 um, from the width sweep: its junctions on lg and b cost high-band
* noise and match, while its 21 ohm (34 ohm at ss_hot) only adds to the low band's real part
xmsw lg gsw b vss sky130_fd_pr__nfet_01v8 l=0.15 w=30 nf=6 ad=6.1 as=4.65 pd=42.44 ps=31.86

* gate feed, about 19 kohm: keeps the off switch's gate from being an ac ground across cs
xrgsw msw_on gsw vss sky130_fd_pr__res_high_po w=0.35 l=20

* dc returns of both switch nodes to 0 V, about 57 kohm each: far above the 50 ohm loop, so they add little noise
xra lg vss vss sky130_fd_pr__res_high_po w=0.35 l=60
xrb b vss vss sky130_fd_pr__res_high_po w=0.35 l=60

* cdc 31.0 pF: dc block to the biased gate, large against the gate's capacitance so that little of
* the resonant voltage is lost across it (top plate on g, bottom plate on b)
xcdc g b sky130_fd_pr__cap_mim_m3_1 w=124.29 l=124.29
.ends gatecap
