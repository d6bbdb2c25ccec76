High-band noise figure far over the limit in the first sizing
=============================================================

The first sizing followed the budget of the architecture: M1 of 200 fingers, Cex 1.0 pF,
Cs 0.6 pF, Cdc 5 pF and Msw of 60 fingers (300 um, 2 ohm). The high-band noise figure from
.noise was 5.35 dB at tt and 8.64 dB at ss_hot (schematic, design-session sweep runs).
M1's channel noise alone was 1.73 of F - 1 at tt, seven times the textbook figure for the same
gm and Ct.

Cause
-----

An AC probe at 2 GHz showed M1's gate-source voltage at 0.20 V per volt of source, against
about 0.43 V from vgs = vs/(2 Rs w Ct). Of the 12.3 mA entering the input only 4.6 mA reached
Ct. The rest went into the drain and source junctions of the 300 um switch on both sides of Cs,
into the Miller current of M1's 0.36 pF Cgd, and across Cdc, which was only a few times larger
than the gate capacitance. Each of these steals signal current before the gate, so M1's own
noise is referred to a smaller signal.

Fix
---

Msw was cut to 6 fingers (30 um), where its junctions barely load A and B. Its 21 ohm
(34 ohm at ss_hot) adds to the low band's real part, which has the margin. Cdc went up to
about 30 pF with its bottom plate on B, and Cex down to 0.17 pF. The input network was then
retuned over the corners. The high-band noise figure at ss_hot is 4.74 dB (signoff run of the
committed design, schematic).
