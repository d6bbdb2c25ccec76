insband operating point probes
.include ip/insband.sp

.param band_high = 0

xdut rfin rfout band ft iref vdd 0 insband
vdd vdd 0 {vdd}
iref vdd iref 400u
vband band_drive 0 {band_high * vdd}
rband band_drive band 1k
vft ft_drive 0 0
rft ft_drive ft 1k

vport1 p1 0 dc 0
rport1 p1 rfin 50
cpad1 rfin 0 150f
cpad2 rfout 0 150f
rport2 rfout 0 50

.control
set num_threads=1

* low band
op
let msw_vov_v = @m.xdut.xmacro.xcore.xgatecap.xmsw.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xmacro.xcore.xgatecap.xmsw.msky130_fd_pr__nfet_01v8[vth]
let msw_ron_ohm = 1 / @m.xdut.xmacro.xcore.xgatecap.xmsw.msky130_fd_pr__nfet_01v8[gds]
let m1_id_ma = @m.xdut.xmacro.xcore.xidcs.xm1.msky130_fd_pr__nfet_01v8[id] * 1e3
let m1_gm_ms = @m.xdut.xmacro.xcore.xidcs.xm1.msky130_fd_pr__nfet_01v8[gm] * 1e3
* bsim4's cgs and cgd are dQg/dVs and dQg/dVd of the channel alone, negative for a plain capacitor,
* so the sign is flipped and the overlap added; an ac drive of m1's source or drain agrees to 1%
let m1_cgs_ff = (@m.xdut.xmacro.xcore.xidcs.xm1.msky130_fd_pr__nfet_01v8[cgso] - @m.xdut.xmacro.xcore.xidcs.xm1.msky130_fd_pr__nfet_01v8[cgs]) * 1e15
let m1_cgd_ff = (@m.xdut.xmacro.xcore.xidcs.xm1.msky130_fd_pr__nfet_01v8[cgdo] - @m.xdut.xmacro.xcore.xidcs.xm1.msky130_fd_pr__nfet_01v8[cgd]) * 1e15
print msw_vov_v msw_ron_ohm m1_id_ma m1_gm_ms m1_cgs_ff m1_cgd_ff

* high band, where only the switch moves: m1's bias does not depend on the band
alterparam band_high = 1
reset
op
let msw_vov_hb_v = @m.xdut.xmacro.xcore.xgatecap.xmsw.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xmacro.xcore.xgatecap.xmsw.msky130_fd_pr__nfet_01v8[vth]
print msw_vov_hb_v
.endc
.end
