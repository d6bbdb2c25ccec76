Low-band IIP3 refused at ss_hot for a wrong IM3 slope
=====================================================

With the bank switch Mbk at 60 fingers (2 ohm), ip3_lb at ss_hot was refused by rfmeas: the IM3
slope was 2.43 at the bench's two levels of -45 and -35 dBm per tone, and 2.1 at -55 and
-45 dBm. The other corners read 2.75 to 2.8. Tighter tolerances (reltol 1e-7) gave the same
slopes, so the solver was not the cause.

Cause
-----

With Mbk replaced by a 3 ohm resistor in a scratch copy, the low-band IM3 fell by about 20 dB.
The switch sits at vds = 0 and carries the whole bank current, and the transistor model's
odd-order distortion there grows with the voltage across it more slowly than a cubic. The
product adds to the true third-order one and pulls the slope towards 2.

Fix
---

Mbk is now 200 fingers (0.6 ohm), so it drops less than a third of the voltage, and the
low band's extra loss comes from a linear res_high_po of about 2 ohm in series with the bank
(xrbank). The slope at ss_hot is now 2.72, still close to the lower bound of 2.7. Msw, at
vds = 0 with 34 ohm at ss_hot, is the likely remaining contributor.
