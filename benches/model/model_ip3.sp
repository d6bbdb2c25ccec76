verilog-a model, two tones about each mode's centre
.include corner.spice

.control
pre_osdi insband.osdi
.endc
.include insband.mod

* timing as in the whole-lna two-tone benches, about 900 MHz, 2 GHz, 770 MHz and 1480 MHz;
* levels.spice sets each mode's lower level 35 dB under the model's own intercept, so that a model
* fitted wrongly can still be measured
.include levels.spice
.param bandv = 0
.param ftv = 0
.param level = 0
.param low = {(1 - ftv) * (low_lb + bandv * (low_hb - low_lb)) + ftv * (low_lft + bandv * (low_hft - low_lft))}
.param ptone = {low + 10 * level}
.param atone = {sqrt(8 * 50 * 1e-3 * pwr(10, ptone / 10))}
.param fc = {(1 - ftv) * (900meg + bandv * 1100meg) + ftv * (770meg + bandv * 710meg)}

ndut rfin rfout band ft vdd 0 insband_fit
vdd vdd 0 {vdd}
vband band_drive 0 {bandv * vdd}
rband band_drive band 1k
vft ft_drive 0 {ftv * vdd}
rft ft_drive ft 1k

vtone1 p1 pm dc 0 sin(0 {atone} {fc - 10meg})
vtone2 pm 0 dc 0 sin(0 {atone} {fc + 10meg})
rport1 p1 rfin 50
cpad1 rfin 0 150f
cpad2 rfout 0 150f
rport2 rfout 0 50

* far tighter than the transistor decks, and cheap on one device: a model fitted with too little
* gain puts its im3 at the lower level near -100 dBm, where reltol=1e-5 bent the slope to 2.7
.option reltol=1e-7 vntol=1e-12 abstol=1e-18

.control
* one mode a run, given -D mode, band and ft by the bench, two side by side
set num_threads=1
alterparam bandv = $band
alterparam ftv = $ft
alterparam level = 0
reset
save v(p1) v(rfout)
tran 10p 125n 20n 10p
write model_ip3_$mode[0]_low.raw v(p1) v(rfout)
alterparam level = 1
reset
save v(p1) v(rfout)
tran 10p 125n 20n 10p
write model_ip3_$mode[0]_high.raw v(p1) v(rfout)
.endc
.end
