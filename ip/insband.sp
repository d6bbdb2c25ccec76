.include ind_q12.sp
.include insband_macro.sp

.subckt insband rfin rfout band ft iref vdd vss

* gate, source and drain inductors. ld takes back half of what the off banks' junctions, biased at
* 0.485 vdd, add to the 2 GHz tank: the whole would cost the low band 0.35 dB of its least S21 at the hot
* corners, where its mismatch rows need the margin
xlg rfin lg_ext ind_q12 l=11.45n
xls s_ext vss ind_q12 l=0.88n
xld vdd d ind_q12 l=2.57n

* series resistance that neither the kit's transistor model nor a capacitance-only extraction
* carries, estimated from the drawn macro with the kit's sheet and contact values. the gate side
* comes to about 1.7 ohm, over the 1.5 ohm first budgeted: m1's 220 poly fingers with one 152 ohm
* contact at each end 1.0, the met1 side collectors and gate bars 0.3, the mim plates and the lg,
* b and g straps 0.4; the macro's lg stub adds 0.01. the source side comes to about 0.5 ohm, over
* the 0.3 ohm budget: the diffusion contacts 0.12, the met2 and met3 source straps 0.07, the met3
* collector 0.08, the plate and the met4 drop to the core's port 0.15, and the macro's 57 um
* met4 and met5 strap down to the s pin 0.08. xrref in the bias block degenerates the reference
* to match the core's 0.42 ohm, so the strap lowers m1's current by about 1%
xrw_lg lg_ext lg sky130_fd_pr__res_generic_po w=28 l=1
xrw_s s_ext s sky130_fd_pr__res_generic_po w=97 l=1

xmacro lg s d rfout band ft iref vdd vss insband_macro
.ends insband
