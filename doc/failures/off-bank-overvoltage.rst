Off bank switches beyond the device range at -10 dBm
====================================================

With one tone of -10 dBm at ff_cold (1.98 V), the off low ft switch Mlft reached 3.07 V of VDS and
2.75 V of VGD in the low band, and the off switches about 3.0 V in the other modes (extracted
macro, design before this change). The kit's device details give 0 to 1.95 V as the range of the
1.8 V nfet's model.

Cause
-----

An off bank switch had its drain, the bank node, held at vdd through 57 kohm, and the bank's MIM
couples the tank swing at d onto that node. At ff_cold and -10 dBm d swings from 0.84 to 3.10 V
and the low ft bank node by +1.09 and -1.08 V about its DC level, so the node peaked near
vdd + 1.09 V.

Fix
---

Each bank node now sits on a divider of two 114 kohm arms, from a feed net bkb (tied to vdd) to
vss, so that an off node rides at vdd/2. On a scratch netlist (the landed extraction with the
dividers in place of the old feeds) the largest bank-node voltage at ff_cold and -10 dBm came to
2.07 V in the low band, 2.03 V in the high band, 1.96 V in the low ft mode and 2.07 V in the high
ft mode. The swing of 2.16 V peak to peak at the low ft bank node in the low band is larger than
2.1 V, so no DC level keeps both the peak under 2.1 V and the junction reverse biased at the
swing's low point. At vdd/2 the junction is forward biased by up to 77 mV at the low point, at
-40 C, against a turn-on near 0.6 V (the junction's current was not measured), and the channel
stays off because the floating gate falls with the drain.

Cost and retune
---------------

At about 1 V of reverse bias instead of 2 V, the off junctions add about 0.08 pF to the 2 GHz
tank, whose peak fell from 1952 to 1920 MHz at tt. Three retunes were measured on the scratch
netlist, each with the banks resized to hold the other modes' peaks. The table gives the least
S21 of each band in dB, the noise figure at 2 GHz at ss_hot and the IIP3 at 2 GHz at ss_cold.

.. csv-table::
   :header: "Ld", "low band, ss_hot", "low band, ff_hot_caphigh", "high band, ss_hot", "high band, ff_hot_caphigh", "NF, 2 GHz, dB", "IIP3, 2 GHz, dBm"

   "2.62 nH, before the change", 9.43, 8.91, 10.24, 11.17, 4.69, -10.91
   "2.62 nH, not retuned", 9.36, 8.86, 9.38, 10.59, 4.72, "not run"
   "2.57 nH", 9.21, 8.71, 9.61, 10.79, "not run", -10.92
   "2.519 nH, Rdeq 8 % higher", 9.10, 8.57, 9.97, 11.11, 4.69, "not run"

Lowering Ld lowers the tank's impedance at the low band's edges, where it is set by Ld rather than
by the loss, so the whole retune takes 0.35 dB from the low band's least S21 at the hot corners,
which its mismatch rows need. Ld is 2.57 nH, halfway, with Cbank 9.17 pF, the low ft bank
5.75 pF and the high ft bank 2.02 pF.

The dividers later moved to 0.485 vdd, when the stress benches at the crossings found the swing
at ff_cold_caplow wider still (failure note "Off switch at ff_cold_caplow past 2.1 V").
