.subckt buffer d rfout vbn vdd vss

* follower and sink, each drawn as two rows of 5 um fingers with out on the odd columns; the
* perimeters include the gate edges, as the kit's model (permod 1) reads them
xmsf vdd d out vss sky130_fd_pr__nfet_01v8 l=0.15 w=300 nf=60 ad=49.4 as=46.5 pd=339.76 ps=318.6 $ 60 fingers of 5 um, -3.6 dB into the load for 0.2 pF at d
xmn out vbn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=370 nf=74 ad=58.8 as=58.8 pd=403.52 ps=403.52 $ 9.25 times xmref, about 4.3 mA at tt with vb lifted 5 mV by xrref; its drain follows vdd, so the current moves with the corner

* output coupling and dc return
xcout out rfout sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, 10 ohm at 800 MHz, bottom plate on rfout, off the follower's output node
xrout rfout vss vss sky130_fd_pr__res_high_po w=0.69 l=21 $ 10 kohm holds rfout at 0 V when no load is connected
.ends buffer
