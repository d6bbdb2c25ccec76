insband power-up, band and ft toggles with s21 just after each toggle
.include ip/insband.sp

xdut rfin rfout band ft iref vdd 0 insband

* supply and reference ramp up together from an unpowered operating point
vdd vdd 0 dc 0 pwl(0 0 200n {vdd})
iref vdd iref dc 0 pwl(0 0 200n 400u)

* low band from power-up, then high band, high ft mode, low ft mode and low band again. each
* toggle moves one pin, band or ft, and each mode is entered once. power-up takes up to 9 us, and
* the settling measure takes the last fifth of a stretch as final, so the first toggle is at 16 us
.param thb = 16u
.param thft = 21u
.param tlft = 26u
.param tlb = 31u
vband band_drive 0 dc 0 pwl(0 0 {thb} 0 {thb + 1n} {vdd} {tlft} {vdd} {tlft + 1n} 0)
rband band_drive band 1k
vft ft_drive 0 dc 0 pwl(0 0 {thft} 0 {thft + 1n} {vdd} {tlb} {vdd} {tlb + 1n} 0)
rft ft_drive ft 1k

* tone bursts of -40 dBm available power at each mode's centre, about 15.6 ns long. each burst is a
* sine and its negative started a whole number of cycles later, so the drive is exactly zero
* outside it. the last 10 ns of a burst are fitted; the first opens tsw after the pin crosses half
* the supply (0.5 ns into its edge), the other two at 3 and 4 us. s21 settles to within 0.01 dB of
* its value 8 us after a toggle by 3 us (schematic at all four corners)
.param atone = {sqrt(8 * 50 * 1e-3 * pwr(10, -40 / 10))}
.param flb = 900meg
.param flft = 766meg
.param fhft = 1472meg
.param fhb = 2g
.param nlb = 14
.param nlft = 12
.param nhft = 23
.param nhb = 30
.param tsw = 200n
.param fit = 10n
.param settled1 = 3u
.param settled2 = 4u
.param hb1 = {thb + 0.5n + tsw + fit - nhb / fhb}
.param hb2 = {thb + settled1}
.param hb3 = {thb + settled2}
.param hft1 = {thft + 0.5n + tsw + fit - nhft / fhft}
.param hft2 = {thft + settled1}
.param hft3 = {thft + settled2}
.param lft1 = {tlft + 0.5n + tsw + fit - nlft / flft}
.param lft2 = {tlft + settled1}
.param lft3 = {tlft + settled2}
.param lb1 = {tlb + 0.5n + tsw + fit - nlb / flb}
.param lb2 = {tlb + settled1}
.param lb3 = {tlb + settled2}

vhb1 p1 n1 dc 0 sin(0 {atone} {fhb} {hb1})
vhb1off n1 n2 dc 0 sin(0 {-atone} {fhb} {hb1 + nhb / fhb})
vhb2 n2 n3 dc 0 sin(0 {atone} {fhb} {hb2})
vhb2off n3 n4 dc 0 sin(0 {-atone} {fhb} {hb2 + nhb / fhb})
vhb3 n4 n5 dc 0 sin(0 {atone} {fhb} {hb3})
vhb3off n5 n6 dc 0 sin(0 {-atone} {fhb} {hb3 + nhb / fhb})
vhft1 n6 n7 dc 0 sin(0 {atone} {fhft} {hft1})
vhft1off n7 n8 dc 0 sin(0 {-atone} {fhft} {hft1 + nhft / fhft})
vhft2 n8 n9 dc 0 sin(0 {atone} {fhft} {hft2})
vhft2off n9 n10 dc 0 sin(0 {-atone} {fhft} {hft2 + nhft / fhft})
vhft3 n10 n11 dc 0 sin(0 {atone} {fhft} {hft3})
vhft3off n11 n12 dc 0 sin(0 {-atone} {fhft} {hft3 + nhft / fhft})
vlft1 n12 n13 dc 0 sin(0 {atone} {flft} {lft1})
vlft1off n13 n14 dc 0 sin(0 {-atone} {flft} {lft1 + nlft / flft})
vlft2 n14 n15 dc 0 sin(0 {atone} {flft} {lft2})
vlft2off n15 n16 dc 0 sin(0 {-atone} {flft} {lft2 + nlft / flft})
vlft3 n16 n17 dc 0 sin(0 {atone} {flft} {lft3})
vlft3off n17 n18 dc 0 sin(0 {-atone} {flft} {lft3 + nlft / flft})
vlb1 n18 n19 dc 0 sin(0 {atone} {flb} {lb1})
vlb1off n19 n20 dc 0 sin(0 {-atone} {flb} {lb1 + nlb / flb})
vlb2 n20 n21 dc 0 sin(0 {atone} {flb} {lb2})
vlb2off n21 n22 dc 0 sin(0 {-atone} {flb} {lb2 + nlb / flb})
vlb3 n22 n23 dc 0 sin(0 {atone} {flb} {lb3})
vlb3off n23 0 dc 0 sin(0 {-atone} {flb} {lb3 + nlb / flb})

* step limiters. ngspice does not shorten its steps for a small sine on a biased circuit, so
* each burst gets breakpoints every 1/16 of a period from pulses of zero height; outside the
* bursts the solver keeps its 10 ns steps. every breakpoint restarts the integration at first
* order, which reads s21 about 0.1 dB low against .ac, alike in every window
.param shb = {1 / (16 * fhb)}
.param shft = {1 / (16 * fhft)}
.param slft = {1 / (16 * flft)}
.param slb = {1 / (16 * flb)}
vstephb1 k0 k1 dc 0 pulse(0 0 {hb1} {shb} {shb} {shb} {4 * shb} {nhb * 4 + 1})
vstephb2 k1 k2 dc 0 pulse(0 0 {hb2} {shb} {shb} {shb} {4 * shb} {nhb * 4 + 1})
vstephb3 k2 k3 dc 0 pulse(0 0 {hb3} {shb} {shb} {shb} {4 * shb} {nhb * 4 + 1})
vstephft1 k3 k4 dc 0 pulse(0 0 {hft1} {shft} {shft} {shft} {4 * shft} {nhft * 4 + 1})
vstephft2 k4 k5 dc 0 pulse(0 0 {hft2} {shft} {shft} {shft} {4 * shft} {nhft * 4 + 1})
vstephft3 k5 k6 dc 0 pulse(0 0 {hft3} {shft} {shft} {shft} {4 * shft} {nhft * 4 + 1})
vsteplft1 k6 k7 dc 0 pulse(0 0 {lft1} {slft} {slft} {slft} {4 * slft} {nlft * 4 + 1})
vsteplft2 k7 k8 dc 0 pulse(0 0 {lft2} {slft} {slft} {slft} {4 * slft} {nlft * 4 + 1})
vsteplft3 k8 k9 dc 0 pulse(0 0 {lft3} {slft} {slft} {slft} {4 * slft} {nlft * 4 + 1})
vsteplb1 k9 k10 dc 0 pulse(0 0 {lb1} {slb} {slb} {slb} {4 * slb} {nlb * 4 + 1})
vsteplb2 k10 k11 dc 0 pulse(0 0 {lb2} {slb} {slb} {slb} {4 * slb} {nlb * 4 + 1})
vsteplb3 k11 0 dc 0 pulse(0 0 {lb3} {slb} {slb} {slb} {4 * slb} {nlb * 4 + 1})
rstep k0 0 1k

* ports with their pads
rport1 p1 rfin 50
cpad1 rfin 0 150f
cpad2 rfout 0 150f
rport2 rfout 0 50

.control
set num_threads=1
save v(vdd) i(vdd) v(band) v(ft) v(p1) v(rfout)
tran 10n 36u 0 10n
write mode.raw v(vdd) i(vdd) v(band) v(ft) v(p1) v(rfout)
.endc
.end
