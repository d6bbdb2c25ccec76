insband on transistors, a weak tone at each band centre beside a blocker 20 MHz outside the band
.include ip/insband.sp

* case 0 and 2 leave the blocker out, 1 and 3 put it in; the loop below sets each case
.param bandv = 0
.param ftone = 900meg
.param fblk = 780meg
.param blk = 0
.param atone = {sqrt(8 * 50 * 1e-3 * pwr(10, -50 / 10))}
.param ablk = {blk * sqrt(8 * 50 * 1e-3 * pwr(10, -20 / 10))}

xdut rfin rfout band ft iref vdd 0 insband
vdd vdd 0 {vdd}
iref vdd iref 400u
vband band_drive 0 {bandv * vdd}
rband band_drive band 1k
vft ft_drive 0 0
rft ft_drive ft 1k

* tone and blocker in series behind one 50 ohm source
vtone p1 pm dc 0 sin(0 {atone} {ftone})
vblk pm 0 dc 0 sin(0 {ablk} {fblk})
rport1 p1 rfin 50
cpad1 rfin 0 150f
cpad2 rfout 0 150f
rport2 rfout 0 50

.option reltol=1e-6

.control
set num_threads=1
compose bands values 0 0 1 1
compose tones values 900e6 900e6 2000e6 2000e6
compose blockers values 780e6 780e6 2220e6 2220e6
compose present values 0 1 0 1
let index = 0
while index < 4
  let value = bands[index]
  alterparam bandv = $&value
  let value = tones[index]
  alterparam ftone = $&value
  let value = blockers[index]
  alterparam fblk = $&value
  let value = present[index]
  alterparam blk = $&value
  reset
  save v(p1) v(pm) v(rfout)
  * two 50 ns windows after 50 ns of settling, at steps of 1/16 of the fastest tone's period or less
  tran 5p 150n 39n 5p
  write blocker_check.raw v(p1) v(pm) v(rfout)
  set appendwrite
  setplot const
  let index = index + 1
end
.endc
.end
