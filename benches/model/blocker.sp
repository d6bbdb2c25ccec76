verilog-a model, a weak tone across one band or ft mode beside a blocker
.include corner.spice

.control
pre_osdi insband.osdi
.endc
.include insband.mod

* sweep.spice sets bandv and ftv, the blocker (fblk, pblk, and blk = 0 to leave it out), the tone's
* level ptone, the timing (settle, window, step) and the tone grid (fstart, fstep, points)
.include sweep.spice
.param ftone = {fstart}
.csparam fstart = {fstart}
.csparam fstep = {fstep}
.csparam points = {points}
.csparam settle = {settle}
.csparam window = {window}
.csparam step = {step}
.param atone = {sqrt(8 * 50 * 1e-3 * pwr(10, ptone / 10))}
.param ablk = {blk * sqrt(8 * 50 * 1e-3 * pwr(10, pblk / 10))}

ndut rfin rfout band ft vdd 0 insband_fit
vdd vdd 0 {vdd}
vband band_drive 0 {bandv * vdd}
rband band_drive band 1k
vft ft_drive 0 {ftv * vdd}
rft ft_drive ft 1k

* tone and blocker in series behind one 50 ohm source
vtone p1 pm dc 0 sin(0 {atone} {ftone})
vblk pm 0 dc 0 sin(0 {ablk} {fblk})
rport1 p1 rfin 50
cpad1 rfin 0 150f
cpad2 rfout 0 150f
rport2 rfout 0 50

* the tone lies 40 dB under the largest blocker, so every solve must converge far below the
* tone. At reltol=1e-6 the gain beside a -10 dBm blocker came out up to 0.02 dB off
.option reltol=1e-7 vntol=1e-11 abstol=1e-15

.control
set num_threads=1

* one transient per tone frequency, settling and then two windows, all in blocker.raw
let index = 0
while index < points
  let frequency = fstart + index * fstep
  alterparam ftone = $&frequency
  let begin = settle - step
  let stop = settle + 2 * window
  set begin = $&begin
  set stop = $&stop
  set step = $&step
  reset
  save v(p1) v(pm) v(rfout)
  tran $step $stop $begin $step
  write blocker.raw v(p1) v(pm) v(rfout)
  set appendwrite
  setplot const
  let index = index + 1
end
.endc
.end
