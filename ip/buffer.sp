.subckt buffer d rfout vbn vdd vss

* follower and sink
xmsf vdd d out vss sky130_fd_pr__nfet_01v8 l=0.15 w=300 nf=60 ad=43.5 as=43.5 pd=334.8 ps=334.8 $ 60 fingers of 5 um, -3.6 dB into the load for 0.2 pF at d
xmn out vbn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=370 nf=74 ad=53.65 as=53.65 pd=412.9 ps=412.9 $ 37 times xmref, about 4.3 mA at tt with vb lifted 5 mV by xrref; its drain follows vdd, so the current moves with the corner

* output coupling and dc return
xcout rfout out sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, 10 ohm at 800 MHz, bottom plate on the driven side
xrout rfout vss vss sky130_fd_pr__res_high_po w=0.69 l=21 $ 10 kohm holds rfout at 0 V when no load is connected
.ends buffer
