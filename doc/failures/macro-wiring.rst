Drawn buffer lowered the high band's IIP3
=========================================

Once the whole macro was drawn and every bench simulated its extraction, the high band's IIP3
fell by 0.4 to 1.2 dB at the four corners and the low band's by up to 0.5 dB. Every other locked
row moved by less than 0.3 dB. The figures below are from the signoff runs of
signoff/insband.toml on the extracted core with the buffer and bias as schematics (before) and
on the extracted macro (after).

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Extracted core (dBm)
     - Extracted macro (dBm)
   * - iip3_hb
     - tt
     - -7.59
     - -8.39
   * - iip3_hb
     - ss_hot
     - -7.43
     - -8.34
   * - iip3_hb
     - ss_cold
     - -9.60
     - -10.83
   * - iip3_hb
     - ff_cold
     - -6.78
     - -7.19
   * - iip3_lb
     - ss_cold
     - -8.06
     - -8.55

Cause
-----

The drawn buffer, not the straps between the blocks. Three runs of ip3_hb at ss_cold (signoff sim
on scratch configurations) separate the parts: -9.57 dBm with only the core extracted, -10.83 dBm
with the core, buffer and bias each extracted alone and no straps, and -10.83 dBm on the whole
macro. The follower's output node carries 0.36 pF more once drawn: the bottom plate of Cout
(about 0.13 pF) and 0.23 pF of wiring from the two transistor arrays' straps. A 0.36 pF capacitor
added from that node to vss in the schematic buffer reproduces most of the loss (-10.53 dBm). At
2 GHz the capacitance raises the follower's current swing for the same output, and the follower
sets the high band's intercept at the cold corners.

Fix
---

None needed for the locked rows: the high band keeps 1.17 dB of margin at ss_cold and the low
band 3.45 dB. The extra capacitance is part of the drawn design and stays in every bench. Turning
Cout over does not help, because rfout sits behind 20 pF and is the same node at RF. A later
redraw of the buffer can win the margin back by strapping the follower's output on the upper
metals, away from the substrate.
