Band logic pins moved under the macro's straps
==============================================

The first extracted runs with the ft pin read the low band as the high band: sp_lb at tt gave
S21 of -1.9 dB with its peak at 1911 MHz, and sp_hft behaved as the high band with Msw off, while
the low ft mode showed only the low ft bank (peak near 1072 MHz).

Cause
-----

The macro's straps to the band logic were drawn for the routed block in which the flow's pin
placer put bk_on and hft_on on met2 at its lower edge. A later flow setting kept every signal pin
on the left and right edges in met3, which moved both pins. The macro script found the pins by
their labels but its straps still ended where the old pins had been, so bk_on and hft_on reached
nothing in the core.

Fix
---

The flow setting was dropped, so the routed block has its default pin placement again, which the
straps follow. `signoff run signoff/insband_macro.toml` then passed LVS with every switch net
joined, and sp_lb, sp_hb, sp_lft and sp_hft read their own modes at every corner.
