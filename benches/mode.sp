insband power-up and band toggles with s21 just after each toggle
.include ip/insband.sp

xdut rfin rfout band ft iref vdd 0 insband

* supply and reference ramp up together from an unpowered operating point
vdd vdd 0 dc 0 pwl(0 0 200n {vdd})
iref vdd iref dc 0 pwl(0 0 200n 400u)

* low band from power-up, high band from 20 us, low band again from 30 us
.param thb = 20u
.param tlb = 30u
vband band_drive 0 dc 0 pwl(0 0 {thb} 0 {thb + 1n} {vdd} {tlb} {vdd} {tlb + 1n} 0)
rband band_drive band 1k
vft ft_drive 0 0
rft ft_drive ft 1k

* tone bursts of -40 dBm available power at each band's centre. each burst is a sine and its
* negative started a whole number of cycles later, so the drive is exactly zero outside it. the
* last 10 ns of a burst are fitted; the first opens tsw after the band pin crosses half the supply
* (0.5 ns into its edge), the other two once s21 has settled
.param atone = {sqrt(8 * 50 * 1e-3 * pwr(10, -40 / 10))}
.param fhb = 2g
.param flb = 900meg
.param tsw = 200n
.param fit = 10n
.param nhb = 30
.param nlb = 14
.param hb1 = {thb + 0.5n + tsw + fit - nhb / fhb}
.param hb2 = {thb + 6u}
.param hb3 = {thb + 8u}
.param lb1 = {tlb + 0.5n + tsw + fit - nlb / flb}
.param lb2 = {tlb + 6u}
.param lb3 = {tlb + 8u}

vhb1 p1 n1 dc 0 sin(0 {atone} {fhb} {hb1})
vhb1off n1 n2 dc 0 sin(0 {-atone} {fhb} {hb1 + nhb / fhb})
vhb2 n2 n3 dc 0 sin(0 {atone} {fhb} {hb2})
vhb2off n3 n4 dc 0 sin(0 {-atone} {fhb} {hb2 + nhb / fhb})
vhb3 n4 n5 dc 0 sin(0 {atone} {fhb} {hb3})
vhb3off n5 n6 dc 0 sin(0 {-atone} {fhb} {hb3 + nhb / fhb})
vlb1 n6 n7 dc 0 sin(0 {atone} {flb} {lb1})
vlb1off n7 n8 dc 0 sin(0 {-atone} {flb} {lb1 + nlb / flb})
vlb2 n8 n9 dc 0 sin(0 {atone} {flb} {lb2})
vlb2off n9 n10 dc 0 sin(0 {-atone} {flb} {lb2 + nlb / flb})
vlb3 n10 n11 dc 0 sin(0 {atone} {flb} {lb3})
vlb3off n11 0 dc 0 sin(0 {-atone} {flb} {lb3 + nlb / flb})

* step limiters. ngspice does not shorten its steps for a small sine on a biased circuit, so
* each burst gets breakpoints every 1/16 of a period from pulses of zero height; outside the
* bursts the solver keeps its 10 ns steps. every breakpoint restarts the integration at first
* order, which reads s21 about 0.1 dB low against .ac, alike in every window
.param shb = {1 / (16 * fhb)}
.param slb = {1 / (16 * flb)}
vstephb1 k0 k1 dc 0 pulse(0 0 {hb1} {shb} {shb} {shb} {4 * shb} {nhb * 4 + 1})
vstephb2 k1 k2 dc 0 pulse(0 0 {hb2} {shb} {shb} {shb} {4 * shb} {nhb * 4 + 1})
vstephb3 k2 k3 dc 0 pulse(0 0 {hb3} {shb} {shb} {shb} {4 * shb} {nhb * 4 + 1})
vsteplb1 k3 k4 dc 0 pulse(0 0 {lb1} {slb} {slb} {slb} {4 * slb} {nlb * 4 + 1})
vsteplb2 k4 k5 dc 0 pulse(0 0 {lb2} {slb} {slb} {slb} {4 * slb} {nlb * 4 + 1})
vsteplb3 k5 0 dc 0 pulse(0 0 {lb3} {slb} {slb} {slb} {4 * slb} {nlb * 4 + 1})
rstep k0 0 1k

* ports with their pads
rport1 p1 rfin 50
cpad1 rfin 0 150f
cpad2 rfout 0 150f
rport2 rfout 0 50

.control
set num_threads=1
save v(vdd) i(vdd) v(band) v(p1) v(rfout)
tran 10n 40u 0 10n
write mode.raw v(vdd) i(vdd) v(band) v(p1) v(rfout)
.endc
.end
