High-band match at the edge of its limit on the extracted core
==============================================================

On the extracted core the high band's worst S11 sat within 0.1 dB of the -6 dB limit, at two
opposite corners: the slow or fast corners with high MIM capacitance are worst at 2200 MHz (input
resonance low), and those with low MIM capacitance at 1800 MHz (resonance high). Every figure
below is the worst in-band S11 of sp_hb from signoff sim on the extracted core over the eight
corners of signoff/insband.toml and signoff/insband_crossings.toml.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Worst high-band S11
   * - 1
     - MIMs drawn under target for the extracted parasitics, Lg 12.42 nH, Ls 0.74 nH
     - -5.99 dB at ff_cold_caplow (-6.10 dB at ss_hot)
   * - 2
     - Lg 12.58 nH, Ls 0.80 nH, then xrfix added for the high band's IIP3
     - -6.07 dB before xrfix, -5.88 dB at ss_hot after it
   * - 3
     - Lg from 12.4 to 12.8 nH and Ls from 0.80 to 0.96 nH, six points with xrfix
     - -6.01 dB at ss_hot and ff_cold_caplow (Lg 12.50 nH, Ls 0.80 nH); the wider gate straps
       then added 16 fF at g and it fell to -5.80 dB
   * - 4
     - lower input Q: Lg 11.45 nH, Ls 0.88 nH, Cex 0.255 pF, Cs 0.836 pF, Rbank 1.4 ohm
     - see the datasheet (signoff run of the committed design)

Cause
-----

Lg, Ls and the series capacitors only move the input resonance or its real part, and the two
extremes move in opposite directions: 0.2 nH more Lg gained 0.3 dB at ff_cold_caplow and lost
0.3 dB at ss_hot. The spread itself comes from the MIM corner (11.5 % on Cs, which dominates the
high band's series capacitance) against a loop of 13.3 nH, which set the input's Q.

Fix
---

The loop inductance was cut by about 13 % (Lg 12.50 to 11.45 nH) and the capacitances raised to
hold both resonances: Cex to 0.255 pF, which also lowers the real part gm·Ls/Ct, so Ls rose to
0.88 nH, and Cs to 0.836 pF. The lower Q widens the high band's match at the cost of gate swing,
which took about 0.7 dB from the low band's least S21 at the hot corners with high MIM. Rbank
was lowered from 2 ohm to 1.4 ohm (70 stripes) to give that gain back, which the low band's IIP3
(at least -8.7 dBm on the search's back-annotated schematic) could afford. The search ran on the
schematic with every capacitance of the extraction added back as lumped capacitors (2.6 s for
sixteen runs), and its result was then simulated on the extracted core.
