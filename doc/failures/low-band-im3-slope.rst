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

Mbk is now 200 fingers (0.6 ohm), so it drops a third of the voltage it did, and the low
band's extra loss comes from a linear res_high_po of about 2 ohm in series with the bank
(xrbank). That brought the slope at ss_hot to 2.72 with -45 and -35 dBm per tone.

Msw, also at vds = 0 and at 34 ohm at ss_hot, was the remaining contributor: with it replaced by
a linear 34 ohm resistor in a scratch copy, the slope rose from 2.70 to 2.89. Widening Msw costs
the high band's noise and match (make sweep-msw), so the switch stayed at 6 fingers and the
ip3 decks' levels moved to -42 and -32 dBm per tone. At -40 and -30 dBm the high band started
to compress at ff_cold (fundamental slope 0.97). With -42 and -32 dBm the low-band slope at
ss_hot is 2.86 and every other run lies between 3.00 and 3.14, and the lower of the two
intercepts is still the one reported (signoff run of the committed design, schematic).

Whether the distortion at vds = 0 is the switch's or only the model's is not settled here. The
measured intercepts hold only where IM3 is cubic, which rfmeas checks on every run.
