Extracted core detuned the high band
====================================

The first drawing of insband_core used the schematic's MIM values unchanged. On its extracted
netlist at ss_hot the high band's S21 peak fell from 1921 MHz to 1815 MHz, the least in-band S21
from 11.6 dB to 9.0 dB and the worst S11 from -6.06 dB to -5.52 dB (signoff sim of sp_hb at
ss_hot on a scratch configuration with the layout key set, before the retune).

Cause
-----

Magic's extraction adds 4 to 6 % to every cap_mim_m3_1 between its plates (0.43 pF across Cbank,
1.32 pF across Cdc, 46 fF across Cs), which the kit's model does not hold. The drain node d also
gained about 0.3 pF of wiring, most of it between M2's drain columns and its source columns
(0.21 pF from d to x) and the rest to vss and vdd. At the gate, the gate bars beside M1's source
straps add about 50 fF from g to s, so Cex is in effect larger than drawn.

Fix
---

The MIMs are drawn under their targets so that the extracted totals match the tuned schematic:
Cbank 9.47 pF and Cs 0.76 pF (each about 4 to 6 % low), Cex 0.11 pF (the drawn gate wiring
supplies the rest of the former 0.18 pF) and Cfix 0.57 pF (the wiring at d supplies the rest).
The layout script reads these sizes from the schematics, so one edit moves both. Lg and Ls were
then rebalanced over the eight corners (see the high-band match note).
