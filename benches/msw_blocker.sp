insband high band with a low-band blocker on the off bypass switch
.include ip/insband.sp

xdut rfin rfout band ft iref vdd 0 insband
vdd vdd 0 {vdd}
iref vdd iref 400u
vband band_drive 0 {vdd}
rband band_drive band 1k
vft ft_drive 0 0
rft ft_drive ft 1k

* blocker of pblk dBm available power at 900 MHz, on from the operating point
.param pblk = -10
.param ablk = {sqrt(8 * 50 * 1e-3 * pwr(10, pblk / 10))}
vblk p1 0 dc 0 sin(0 {ablk} 900meg)
rport1 p1 rfin 50
cpad1 rfin 0 150f
cpad2 rfout 0 150f
rport2 rfout 0 50

.control
set num_threads=1
op
let vth_op = @m.xdut.xmacro.xcore.xgatecap.xmsw.msky130_fd_pr__nfet_01v8[vth]
set vth_op = $&vth_op

* the input network and the tank ring out within 40 ns; the last 60 ns are judged, at steps
* of 1/40 of the blocker's period so that sampled peaks read within 0.3% of the true ones
save v(xdut.lg) v(xdut.xmacro.xcore.xgatecap.b) v(xdut.xmacro.xcore.xgatecap.gsw) @m.xdut.xmacro.xcore.xgatecap.xmsw.msky130_fd_pr__nfet_01v8[vth]
tran 10p 100n 0 28p

* gate against the lower of lg and b, since either can act as the source. the threshold falls
* while that terminal swings below ground, so the margin is also taken sample by sample
let lg = v(xdut.lg)
let b = v(xdut.xmacro.xcore.xgatecap.b)
let vgs = v(xdut.xmacro.xcore.xgatecap.gsw) - (lg + b - abs(lg - b)) / 2
let vth = @m.xdut.xmacro.xcore.xgatecap.xmsw.msky130_fd_pr__nfet_01v8[vth]
let settled = time ge 40n
let msw_vgs_max_v = vecmax(vgs * settled - 10 * (1 - settled))
let msw_vth_min_v = vecmin(vth * settled + 10 * (1 - settled))
let msw_vth_v = $vth_op
let msw_margin_v = msw_vth_v - msw_vgs_max_v
let msw_margin_min_v = vecmin((vth - vgs) * settled + 10 * (1 - settled))
let early = settled * (time lt 70n)
let late = time ge 70n
let vgs_early = vecmax(vgs * early - 10 * (1 - early))
let vgs_late = vecmax(vgs * late - 10 * (1 - late))
let swing_lg = vecmax(abs(lg) * settled)
let swing_b = vecmax(abs(b) * settled)
echo "peak lg $&swing_lg V, peak b $&swing_b V, largest vgs $&vgs_early V from 40 to 70 ns and $&vgs_late V from 70 to 100 ns"

* no figure unless both halves agree, so that a run that is still settling fails its row
if abs(vgs_early - vgs_late) lt 1m
  print msw_vgs_max_v msw_vth_v msw_margin_v msw_vth_min_v msw_margin_min_v
else
  echo "the largest vgs moves between the halves: not settled, no figures"
end
.endc
.end
