Off bank switches beyond the device range at -10 dBm
.. csv-table::
   :header: "Ld", "low band, ss_hot", "low band, ff_hot_caphigh", "high band, ss_hot", "high band, ff_hot_caphigh", "NF, 2 GHz", "IIP3, 2 GHz"

   "2.62 nH, before the change", 9.43, 8.91, 10.24, 11.17, 4.69, -10.91
   "2.62 nH, not retuned", 9.36, 8.86, 9.38, 10.59, 4.72, "not run"
   "2.57 nH", 9.21, 8.71, 9.61, 10.79, "not run", -10.92
   "2.519 nH, Rdeq 8 % higher", 9.10, 8.57, 9.97, 11.11, 4.69, "not run"

Lowering Ld lowers the tank's impedance at the low band's edges, where it is set by Ld rather than
by the loss, so the whole retune takes 0.35 dB from the low band's least S21 at the hot corners,
which its mismatch rows need. Ld is 2.57 nH, halfway, with Cbank 9.17 pF, the low ft bank
5.75 pF and the high ft bank 2.02 pF.
