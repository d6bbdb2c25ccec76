Input match missed at fast transistors with low MIM capacitance
===============================================================

The locked corners pair fast transistors only with high MIM capacitance. A run at ff, 1.98 V,
-40 C with low MIM capacitance (corner ff_cold_caplow, now in signoff/insband_crossings.toml, schematic) gave
S11 of -5.87 dB at the high band's edge and -6.03 dB in the low band, against the limit of
-6 dB. IIP3 there was -10.3 dBm (low band) and -8.3 dBm (high band), so the gain and linearity
hazard foreseen for this crossing did not appear in this design.

Cause
-----

Fast transistors raise gm and with it the real part gm*ls/ct, while low MIM capacitance moves
both resonances up. ss_hot pulls the other way (slow, high MIM), and the match had been centred
between the locked corners only. The design-session tuner also read S11 on the 100-points-a-decade
grid alone, which passes over the band edges and read the worst case about 0.3 dB too good.

Fix
---

The tuner now reads every band on the benches' fine grid, and the input network (Lg, Ls, Cs,
Cex, Cdc) was retuned over the four locked corners and the crossings ff_cold_caplow and
ff_hot_caplow together. The crossing is kept as rows of signoff/insband_crossings.toml, which
CI runs.
