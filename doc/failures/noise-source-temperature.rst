Source resistor missing from the noise contributions
====================================================

An early noise deck set the source resistor's temperature with an expression,
dtemp={16.85-temper}. ngspice accepted the deck but dropped the resistor from the noise
analysis without a message: onoise_rs1 was absent from the noise1 plot, and a noise figure
taken from the contributions had no reference to divide by.

Cause
-----

temper is not available in an instance parameter expression here. The failure is silent.

Fix
---

The benches keep every resistor at the corner temperature, and rfmeas rescales the source's own
contribution to 290 K with the run temperature. rfmeas also derives the source's simulated
temperature from the input-referred noise and refuses a run that is more than 0.5 K off, so a
source moved by temp= or dtemp is caught. The pi attenuator test (5.31, 6.11 and 7.07 dB at
-40, 27 and 125 C) holds the method.
