High-band IIP3 missed at ss_cold on the extracted core
======================================================

With the MIMs compensated for extraction, every S-parameter row was met, but ip3_hb at ss_cold
read -12.2 dBm against the limit of -12 dBm (schematic: -10.7 dBm). The extracted high band had
about 1 dB more gain than the schematic (18.8 dB at 2 GHz at ss_cold).

Cause
-----

The high band's intercept at the cold corners is set at the output: a 10 ohm trial resistor in
series with Cfix lowered the high-band gain by 0.36 dB and raised its IIP3 by 0.38 dB (schematic,
ss_cold). The extra extracted gain therefore went straight into IIP3.

Fix
---

xrfix, about 20 ohm of res_high_po under Cfix, de-Qs the tank in the high band only, because its
loss grows with frequency squared. It took 1.8 dB of gain from the high band and almost none from
the low band, and ip3_hb at ss_cold rose to -10.3 dBm (extracted, scratch run before the final
retune). Cfix was cut from 0.64 pF to 0.57 pF to bring the high-band peak back to 1987 MHz at tt.
