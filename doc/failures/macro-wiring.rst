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

The locked rows needed none, since the high band kept 1.17 dB of margin at ss_cold and the low
band 3.45 dB. Re-strapping the follower's output on the upper metals was not tried, because the
met3 collector that joins the two arrays is about 50 um2, under 1 fF to substrate. The extracted
netlist puts 229 fF from that node to vss, 64 fF to vdd and 16 fF to vbn, and about 135 fF of
the 229 fF is Cout's bottom plate. The rest lies in the arrays' own columns and met2 straps.

Cout was turned over instead, so that its bottom plate sits on rfout. layout/buffer.py now takes
the follower's output up to met4 onto the top plate and moves Cout 0.7 um to the right, for the
0.4 um space that the wide plate needs from the collectors. The extracted capacitance from that
node to vss fell to 94 fF and rfout took 150 fF. Although the two nodes are only 4 ohm apart at
2 GHz, the follower's intercept improved. The figures below come from signoff sim of
signoff/insband.toml on the extracted macro, with the 400 uA bias reference in both columns.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Plate on the follower's output
     - Plate on rfout
   * - iip3_hb (dBm)
     - ss_cold
     - -10.83
     - -10.73
   * - sp_lb s21_min, s22_max (dB)
     - tt
     - 13.37, -4.64
     - 13.34, -4.58
   * - sp_hb s21_min, s22_max (dB)
     - tt
     - 13.55, -4.38
     - 13.52, -4.32
   * - sp_lb s21_min, s22_max (dB)
     - ss_hot
     - 8.69, -6.14
     - 8.67, -6.07
   * - sp_hb s21_min, s22_max (dB)
     - ss_hot
     - 10.58, -5.86
     - 10.56, -5.79

S11 moved by less than 0.01 dB. The change was kept because IIP3 improved and no S21, S11 or
S22 figure lost more than 0.1 dB. A trial on a hand-edited copy of the extracted netlist, with the
plate still on the follower's output, removed 80 fF to vss and 32 fF to vdd from the node and
reached -10.51 dBm. That bounds what a redraw of the arrays' straps could still recover.
