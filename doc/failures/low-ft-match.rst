Low ft mode's match at 729 MHz
==============================

The low ft mode uses the low band's input, whose series resonance sits near 1184 MHz at tt, so
729 to 803 MHz lies on its lower skirt. Its input is capacitive there (about 50 - j60 ohm at
729 MHz), and S11 at 729 MHz is worst at the corners with low MIM capacitance or cold slow
transistors, where the input resonance is highest.

Attempts
--------

The first three ran on a scratch netlist: the extraction of the landed macro, with the ft banks
and the retuned tank devices added from the schematic and the four switch nets driven from band
and ft. It reproduced the landed macro's sp rows to 0.02 dB. The worst S11 over 729 to 803 MHz is
given, with the corner, over the eight corners of signoff/insband.toml and
signoff/insband_crossings.toml.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Worst low ft S11
     - Cost
   * - 1
     - low ft bank from 48.5 to 50, 53 and 58 um, moving the tank's peak from 776 to 729 MHz at tt
     - -5.10, -5.15, -5.28, -5.59 dB at ff_cold_caplow
     - at 58 um the low ft mode's S21 falls to 8.00 dB at ff_hot_caphigh
   * - 2
     - both input resonances down: Cex 0.255 to 0.40 pF, Cs 0.836 to 0.81 pF to hold the high band
     - -5.62 dB at ff_cold_caplow
     - the low band's least S21 falls from 8.73 to 8.31 dB at the hot crossings (the margin that
       mismatch needs) and the high band's S11 rises from -6.23 to -6.07 dB at ff_cold_caplow
   * - 3
     - Ls 0.88 to 1.0 nH, for a larger real part
     - -4.96 dB at ff_cold_caplow
     - the low band's S11 rises to -5.80 dB at ff_cold_caplow

Cause
-----

Only the input network sets the match, and every element of it is shared with the two specified
modes, whose own S11 and S21 margins at the MIM corners are what the earlier input retune was
sized for (see the note on the high band's match on the extracted core). Moving the low band's
resonance down far enough for 729 MHz spends the low band's gain margin at the hot crossings and
the high band's match margin. A switched capacitance at lg, b or g would act in the ft mode alone,
but its junctions would cost the 2 GHz mode its noise figure and match, as the design review found.

Outcome
-------

The low ft bank stays at 53 um, which gives a little of the match back at no cost to the other
rows. The row s11_lft stays unmet in signoff/pending with its best figure from the signoff run of
the committed design (see the datasheet's fine-tune section).
