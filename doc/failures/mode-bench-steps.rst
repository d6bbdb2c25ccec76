Mode bench tone bursts stepped too coarsely
===========================================

The mode bench measures S21 with -40 dBm tone bursts a few microseconds into a transient. In the
first version, ngspice took 35 steps over 2 us of a burst, so a 2 GHz tone was not resolved and
rfmeas refused the window (steps longer than 1/16 of the tone's period).

Cause
-----

ngspice's step control follows the local truncation error of the whole circuit. A small sine on
a biased amplifier moves no node enough to shorten the steps, and the maximum step of the
transient would have forced fine steps over the whole 40 us run.

Fix
---

Each burst carries zero-height pulse sources whose corners force a breakpoint every 1/16 of the
tone's period, inside the burst only. Outside the bursts the solver takes long steps. The fine
but fixed grid reads absolute S21 about 0.1 dB low against the AC benches (15.99 against 16.10 dB
at 2 GHz, tt). The rows judge the change between bursts stepped the same way, so the offset
cancels.
