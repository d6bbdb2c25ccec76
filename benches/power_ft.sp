insband supply power in both ft modes
.include ip/insband.sp

xdut rfin rfout band ft iref vdd 0 insband
* supply and reference ramp up together; their dc values serve no analysis here
vdd vdd 0 dc {vdd} pwl(0 0 200n {vdd})
iref vdd iref dc 400u pwl(0 0 200n 400u)
* low ft mode, then high ft mode from 15 us, so slow bias nodes have time to settle
vband band_drive 0 dc 0 pwl(0 0 15u 0 15.001u {vdd})
rband band_drive band 1k
vft ft_drive 0 dc {vdd} pwl(0 0 200n {vdd})
rft ft_drive ft 1k

rport1 rfin 0 50
cpad1 rfin 0 150f
cpad2 rfout 0 150f
rport2 rfout 0 50

.control
set num_threads=1
save v(vdd) i(vdd) v(band)
* a 50 ns step ceiling: the supply current settles over microseconds, and a 10 ns ceiling took
* five times as long for the same figures to 0.001 mW
tran 10n 30u 0 50n
write power.raw v(vdd) i(vdd) v(band)
.endc
.end
