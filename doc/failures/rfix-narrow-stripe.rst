Rfix left open by a narrow stripe
=================================

After the ft banks, Cfix was cut to about 0.1 pF over one 0.69 um stripe of Rfix. On the extracted
macro the high band's peak stayed at 2007 MHz at tt while Cfix grew from 6.7 to 8.5 um, and its
gain at 2 GHz was about 0.8 dB above the landed design's (signoff sim of sp_hb at the four corners).

Cause
-----

Rfix's lower pad reached the vss strap only while the resistor was at least 5 um wide: the strap
started at x = 50 um and the stripe at x = 45 um. A narrower stripe left Rfix's lower end floating,
so Cfix and Rfix hung from d in series with a few femtofarads and the tank had no high-band de-Q.
The extracted netlist showed Rfix between Cfix's plate and a node with no other device.

Fix
---

The strap now starts under the stripe's own pad, whatever its width, and `signoff run
signoff/insband_macro.toml` (LVS) was run on each Rfix width tried afterwards. The high band was
then retuned with Rfix at one 1.41 um stripe (about 400 ohm) under a 0.2 pF Cfix.
