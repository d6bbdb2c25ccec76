High ft mode's noise figure at ss_hot
=====================================

The high ft mode takes the low band's input with Msw on, at 1472 MHz, above that input's series
resonance. At ss_hot its noise figure at 1472 MHz is about 5.7 dB against the 5.0 dB row. The
source gives only a third of the output noise there: Msw's six fingers (about 34 ohm at ss_hot,
in series in the loop) give about 17 %, and M1's channel most of the rest, because the gate's
voltage gain is low above the resonance.

Attempts
--------

All three ran on the scratch netlist that the note on the low ft mode's match describes, at
ss_hot.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - High ft noise figure at ss_hot
     - Cost
   * - 1
     - high ft bank from 31.6 to 29.5 um, the tank's peak from 1407 to 1451 MHz
     - 5.72 dB (5.76 dB before)
     - none, and no gain
   * - 2
     - Msw from 6 to 8 fingers (30 to 40 um)
     - 5.41 dB
     - the 2 GHz mode's noise figure rises from 4.65 to 4.77 dB and its S11 from -6.61 to -6.27 dB
       at ss_hot, both locked rows with little margin
   * - 3
     - Msw as nfet_01v8_lvt of the same size, for a lower on-resistance at the same junctions
     - 5.74 dB
     - none

Cause
-----

The noise is set by the input, which the high ft mode shares with the low band: Msw's resistance
and the low gate gain above the resonance. A wider Msw lowers the first, but Msw's junctions sit on
lg and b in the 2 GHz mode, where the locked rows have less than 0.4 dB of noise margin. A
resonance near 1472 MHz would need a switch at lg, b or g, which the design review ruled out.

Outcome
-------

The design keeps Msw at 30 um and the high ft bank at 31.6 um. The row nf_hft stays unmet in
signoff/pending with its best figure from the signoff run of the committed design (see the
datasheet's fine-tune section).
