Off switch at ff_cold_caplow past 2.1 V
=======================================

With the bank nodes at vdd/2, the stress benches met 2.1 V at the four corners, but when they were
run once at each crossing, one tone of -10 dBm at ff_cold_caplow (ff, 1.98 V, -40 C, low
resistors and MIM) took the off Mlft to 2.102 V of VDS in the low band and the off Mhft to
2.119 V in the low ft mode (signoff sim of signoff/insband_crossings.toml, extracted macro).

Cause
-----

At that crossing the tank's swing is the widest, and an off bank node follows d almost whole: ml
swung from -0.036 to 2.102 V in the low band, and mh from -0.074 to 2.119 V in the low ft mode,
2.14 and 2.19 V peak to peak. A swing that wide does not fit between 0 and 2.1 V at any DC level,
and at vdd/2 its centre sat about 30 mV above the divider's level, since the compressed swing at d
is taller above vdd than below it.

Fix
---

Three changes were run with the stress command on scratch copies of the crossing's extracted
netlist, in the two modes that missed:

.. csv-table::
   :header: "Change", "low band, V", "lowest bank node, V", "low ft, V", "lowest bank node, V", "Cost"

   "none (vdd/2)", 2.102, -0.036, 2.119, -0.074, ""
   "bank nodes 3 % lower (1.8 Mohm more to vss at each)", 2.075, -0.063, 2.091, -0.101, "the junction's low point 27 mV further forward"
   "0.3 pF from ml and mh to vss", 2.087, -0.035, 2.034, -0.036, "about 0.25 pF more on d from each off bank, so a retune of Ld that spends the low band's margin at the hot corners"
   "Rdeq 260 to 235 ohm", 2.086, -0.026, 2.102, -0.058, "about 0.35 dB of gain in every mode, and the low ft mode still missed"

The first was taken. Each divider's top arm is now 123.6 um and its bottom arm 116.4 um, so the
node sits at 0.485 vdd with the same 57 kohm Thevenin resistance and the same settling after a
toggle. On the redrawn and extracted macro the crossing reads 2.073 V (low band) and 2.089 V (low
ft), and ff_cold 2.029, 2.000, 2.026 and 2.036 V in the four modes. The junction's low point is
then up to 0.10 V forward at that crossing, against a turn-on near 0.6 V; the stress command
prints the node's voltage, not the junction's current, so the drain junction is not reverse
biased there at the swing's low point, which stays in signoff/pending. Stacked or thick-oxide
switches would keep the junction reverse biased, but a stack doubles each switch's resistance for
the same width, or quadruples its area and off capacitance for the same resistance, and a
thick-oxide switch has several times the resistance of a 1.8 V one of the same width, while the
switches are sized so that the tank's voltage across them stays near 3 % for the low band's IM3
slope. Both would cost the 2 GHz tank's tuning and the low band's margin at the hot corners.
