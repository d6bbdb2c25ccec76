insband stress bench: one tone of -10 dBm at a mode's centre on the extracted macro
.include stress_setup.spice
.include stress_mode.spice
.include stress_save.spice

xdut rfin rfout band ft iref vdd 0 insband
vdd vdd 0 {vdd}
iref vdd iref 400u
vband band_drive 0 {bandv * vdd}
rband band_drive band 1k
vft ft_drive 0 {ftv * vdd}
rft ft_drive ft 1k

* one tone of ptone dBm available power from the 50 ohm port
.param ptone = -10
.param atone = {sqrt(8 * 50 * 1e-3 * pwr(10, ptone / 10))}
vtone p1 0 dc 0 sin(0 {atone} {ftone})
rport1 p1 rfin 50
cpad1 rfin 0 150f
cpad2 rfout 0 150f
rport2 rfout 0 50

* reltol 1e-4 is 0.3 mV at 3 V. the 10 ps step ceiling is 1/50 of a period at 2 GHz, where the
* solver's points miss a crest of 1 V by up to 2 mV, which rfmeas recovers with a parabola through
* the points beside it. against reltol 1e-5 with 5 ps steps the figures moved by 0.3 mV (low band,
* ff_cold)
.option reltol=1e-4 vntol=1e-6 noinit

.control
set num_threads=1
* the low ft mode settles slowest: at ff_cold its figure came within 1 mV of a 60 ns run's from
* 16 ns on, so a run of 20 ns was refused for its earlier window. rfmeas judges the last 5 ns against
* the 5 ns before. the bias drifts on for longer: in the high band at ff_cold, a 200 ns run read
* 1.0 mV more at its end than at 25 ns, and the bank nodes' lowest point 3 mV less
tran 10p 25n 12n 10p
write stress.raw
.endc
.end
