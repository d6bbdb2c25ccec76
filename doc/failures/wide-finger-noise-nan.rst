Noise figure not a number with 20 um switch fingers
===================================================

To shorten the extracted transient runs, the bank switch Mbk was drawn as 50 fingers of 20 um
instead of 200 of 5 um. nf_lb at ff_cold and ff_cold_caplow then failed in rfmeas: the noise
plot held non-finite values (signoff sim of nf_lb on the extracted core).

Cause
-----

Every NaN came from the channel noise of Mbk's fingers. A one-transistor .noise deck at ff and
-40 C with vgs 1.98 V and vds = 0 gives NaN channel noise for nfet_01v8 fingers of 7 um and
wider, and finite noise for 5 um and 6.25 um. In the low band Mbk is fully on at vds = 0, which
is where the kit's model breaks. M2, drawn with 10 um fingers, is saturated and not affected.

Fix
---

Mbk is back at 200 fingers of 5 um. Every switch that sits at vds = 0 (Msw and Mbk) keeps
fingers under 7 um; the comment beside Mbk in the tank says so.
