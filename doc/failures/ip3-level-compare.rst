Two-tone levels both run at the lower level
===========================================

In the first version of the split two-tone decks, each ngspice was started with -D level=low or
-D level=high, and the deck raised the tones to -32 dBm under ``if $level = high``. Both runs came
out at the lower level, and rfmeas refused them because the levels were 0 dB apart. The test of
python3 -m ip3 on a cubic network caught it before any bench ran on the macro.

Cause
-----

ngspice's ``if`` evaluates its condition as a numeric expression, so the words low and high are
read as vector names and never compare equal to the variable's text.

Fix
---

The decks compare the text with ``strcmp other $level "high"`` and raise the level when the
result is 0. The same test now reads -10.0 dBm against the network's -10 dBm.
