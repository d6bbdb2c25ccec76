.subckt bias iref g vbn vdd vss

* reference and gate feed
xmref iref iref vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ two of m1's fingers, m1 then carries iref times half its finger count
xcvb iref vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, grounds the far end of rg at rf
xrg iref g vss sky130_fd_pr__res_high_po w=0.69 l=64 $ 30 kohm, under 0.1 dB of noise figure in either band

* sink reference
* The copy is cascoded by a small native device with its gate at vb. Its source then sits
* 0.2 to 0.35 V below vb whatever vdd is, and that offset hardly moves with temperature, so
* the sink current neither follows vdd nor drifts much. The buffer sink is long for the same reason.
xmcopy copy iref vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ matches xmref, 83 uA at the lower drain voltage
xmcascode mirror iref copy vss sky130_fd_pr__nfet_03v3_nvt l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow native, run near its zero-tc point
xmp1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt l=2 w=160 nf=32 ad=23.2 as=23.2 pd=178.56 ps=178.56 $ low vt and wide for headroom at 1.62 V, long for matching
xmp2 sink mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt l=2 w=200 nf=40 ad=29 as=29 pd=223.2 ps=223.2 $ 40:32 with xmp1 brings the sink diode back to about 100 uA
xmsink sink sink vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of the buffer sink at 100 uA

* vbn filter
xrbn sink vbn vss sky130_fd_pr__res_high_po w=0.69 l=42 $ 20 kohm
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, corner near 2.5 MHz
.ends bias
