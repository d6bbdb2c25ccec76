insband datasheet
=================

insband is a single-ended low-noise amplifier for 800 to 1000 MHz and 1800 to 2200 MHz in
SKY130. An inductively degenerated input device M1 with a fixed gate-source capacitor Cex and a
cascode M2 drives an LC tank and a source follower. In the low band the switch Msw bypasses the
series gate capacitor Cs and the switch Mbk adds the bank Cbank to the tank. In the high band
both switches are off, Cs is in series with the input loop and the tank resonates with Cfix
alone. The real part of the input, set by gm·Ls/Ct, is the same in both bands.

Every figure in this datasheet is simulated with ngspice on the kit's models from the signoff
runs of the committed design (signoff/insband.toml, signoff/insband_crossings.toml and
signoff/insband_core.toml). The core (idcs, gatecap and tank) is drawn by layout/core.py and is
simulated as Magic extracts it, with wiring capacitance but no wiring resistance. The series
resistance of the drawn gate and source paths stands in the top level as xrw_lg and xrw_s. The
buffer, bias and band logic are schematics with junction areas on every transistor. signoff's
own tables say "on the schematic" for these runs because those three blocks are not drawn. The
Verilog-A model is not built, so no figure is from the model.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - rfin
     - input
     - RF input through the off-core gate inductor Lg; 0 V DC, 50 ohm source and 150 fF pad
   * - rfout
     - output
     - RF output, AC coupled, 10 kohm to vss inside; drives a 50 ohm load and 150 fF pad
   * - band
     - input
     - 0 selects 800 to 1000 MHz, 1 (vdd) selects 1800 to 2200 MHz
   * - iref
     - input
     - 100 uA reference current into the pin
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - ground
     -

The gate, source and drain inductors are outside the macro and modelled by ind_q12, a lumped
inductor with series and parallel loss giving a Q of 12 at 900 MHz and at 2 GHz.

.. list-table::
   :header-rows: 1

   * - Inductor
     - Value
     - Between
   * - Lg
     - 11.45 nH
     - rfin and the core's lg port
   * - Ls
     - 0.88 nH
     - the core's s port and vss
   * - Ld
     - 2.62 nH
     - vdd and the core's d port

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors, MIM
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_hot
     - ss
     - 1.62
     - 125
     - low, high
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high, low
   * - ff_cold
     - ff
     - 1.98
     - -40
     - high, high
   * - ff_cold_caplow
     - ff
     - 1.98
     - -40
     - low, low
   * - ff_hot_caplow
     - ff
     - 1.62
     - 125
     - low, low
   * - ss_hot_caplow
     - ss
     - 1.62
     - 125
     - high, low
   * - ff_hot_caphigh
     - ff
     - 1.62
     - 125
     - high, high

The first four are the specification's corners. The other four are crossings of its ranges
that those corners leave out, held to the same limits by signoff/insband_crossings.toml, which
CI runs. The least margins there are the low band's S21 of 8.27 dB at ff_hot_caphigh and S11 of
-6.09 dB (low band) and -6.13 dB (high band) at ff_cold_caplow.

Characteristics
---------------

S-parameter figures are taken with 50 ohm ports through 150 fF pads. Noise figure is from .noise
at the band centre with the source counted at 290 K. IIP3 is from two tones 20 MHz apart about
the band centre at -42 and -32 dBm each, and the lower of the two intercepts is given. Power is
the supply power from a transient after a supply ramp.

.. include:: characteristics.rst

Under mismatch (12 fixed-seed samples at tt) the least in-band S21 is 13.0 dB (low band) and
13.4 dB (high band), and the greatest in-band S11 is -7.42 dB and -8.20 dB.

.. image:: img/sparams.png

The plot and the table above are made by ``make datasheet`` (scripts/plots.py and
scripts/datasheet_table.py) from the last signoff runs.

The low band is matched on the upper skirt of its input resonance, so its worst S11 is at
800 MHz at every corner. In the high band the corners with high MIM capacitance are worst at
2200 MHz and those with low MIM capacitance at 1800 MHz.

Noise
-----

The noise figure across each band, from the same nf_lb and nf_hb runs (extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - 800 MHz
     - 900 MHz
     - 1000 MHz
     - 1800 MHz
     - 2000 MHz
     - 2200 MHz
   * - tt
     - 2.79
     - 2.76
     - 2.93
     - 2.60
     - 3.02
     - 3.92
   * - ss_hot
     - 4.60
     - 4.66
     - 5.12
     - 3.85
     - 4.68
     - 6.10
   * - ss_cold
     - 2.39
     - 2.30
     - 2.38
     - 2.31
     - 2.52
     - 3.23
   * - ff_cold
     - 1.47
     - 1.49
     - 1.62
     - 1.67
     - 2.02
     - 2.65

The rows of the specification hold the band centres. At ss_hot the upper edges of both bands
exceed 5 dB (5.12 and 6.10 dB), which no row judges. At 2 GHz and ss_hot the largest shares of
the output noise are the source (41 %, counted at the corner temperature in this list), M1
(33 %, summed over its 220 extracted fingers), the gate inductor Lg (9.9 %), the cascode M2
(3.4 %), the de-Q resistor Rdeq (2.5 %) and the buffer (3.6 %).

Design values
-------------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Block
   * - M1
     - 220 fingers of 5 um, L 0.15 um, 11.6 mA and 164 mS at tt
     - idcs
   * - M2
     - 100 fingers of 10 um, L 0.15 um
     - idcs
   * - Cex
     - 0.255 pF
     - idcs
   * - Cs
     - 0.836 pF
     - gatecap
   * - Msw
     - 6 fingers of 5 um (21 ohm at tt)
     - gatecap
   * - Cdc
     - 31 pF
     - gatecap
   * - Cfix, Rfix
     - 0.56 pF, 20 ohm in series
     - tank
   * - Cbank
     - 9.43 pF
     - tank
   * - Mbk, Rbank
     - 200 fingers of 5 um (0.6 ohm), 1.4 ohm
     - tank
   * - Rdeq
     - 260 ohm
     - tank
   * - Msf, Mn
     - 60 fingers of 5 um; 74 fingers of 5 um mirrored from vb (about 4.3 mA at tt)
     - buffer
   * - Cout
     - 20 pF
     - buffer

Extraction adds 4 to 6 % across every MIM, which the drawn sizes allow for.

Bias
----

The bias block holds only nfet_01v8, MIM and res_high_po devices. The reference xmref is two of
M1's fingers and takes the 100 uA reference, so M1 runs at 110 times iref: 11.1 mA at tt and
10.0 to 14.2 mA over the four corners, as make probes prints. xrref (47 ohm) degenerates the
reference by 110 times the drawn source resistance of M1 (xrw_s), so the mirror ratio holds. Rg (30 kohm) feeds the gate. The buffer
sink takes its gate from the same node through a 20 kohm and 3.2 pF filter. Its drain follows
vdd, so its current moves with the corner, from 3.7 to 5.7 mA. The bias block itself draws only
iref.

Layout
------

.. image:: img/layout.png

layout/core.py draws insband_core with klayout.db from the kit's layer map: gatecap on the left
(Cs, Msw, Ra, Rb and Rgsw beside Cdc), idcs in the middle (Cex, M1 and M2 above it) and the tank
on the right (Mbk, Cfix over Rfix, the seven rows of Rbank, Cbank, Rbk, Rgbk and Rdeq). M1 is
four rows of 55 fingers with shared contact columns. Every finger is contacted at both ends, on
poly bars that the rows share, and the bars are joined in met1 at both sides of the array and fed
along the top and bottom bars in met2 to met4 from the top plate of Cex. M1's source and drain
columns are strapped in met2 and met3 to 4 um met3 collectors, the source one to s. Each MIM's
bottom plate is on the net that the schematic gives it, and every transistor array has a p+
substrate ring on vss. The layout script reads the MIM sizes from the schematics. ``make
layout-png`` draws the picture above from the built GDS.

The extracted netlist holds 526 transistors (one a finger), 81 resistors, 5 MIMs and 46 wiring
capacitors, 3.58 pF in all, of which 1.8 pF lies across the MIMs themselves. The wiring
capacitance at the nets that matter most, from ``signoff extract`` of the committed core:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted
     - Schematic estimate of the first circuit
   * - g
     - 66 fF to vss, 68 fF to s, 51 fF to x (M1's drain)
     - 20 fF
   * - b
     - 225 fF to vss (Cdc's bottom plate)
     - 263 fF
   * - lg
     - 20 fF to vss
     - 21 fF
   * - d
     - 209 fF to x, 27 fF to vss, 34 fF to vdd
     - 30 fF
   * - s
     - 246 fF to x, 12 fF to vss
     - 21 fF

The series resistance of the drawn paths, which a capacitance-only extraction does not carry, is
estimated from the drawn geometry with the kit's sheet and contact resistances. The gate side
comes to about 1.7 ohm (M1's poly fingers and their contacts 1.0, gate collectors and bars 0.3,
plates and straps 0.4) and the source side to about 0.42 ohm. Both are over the 1.5 ohm and
0.3 ohm first budgeted, and xrw_lg and xrw_s carry the drawn estimates in every bench.

With the extracted core the two-tone run ip3_hb at ss_hot takes 2 min 27 s (signoff sim, one
ngspice thread), against 4 s on the schematic.

Area
----

The drawn core measures 52,358 um2 (0.052 mm2, from LVS of signoff/insband_core.toml) against a
budget of 0.12 mm2. The buffer, bias and band logic are not drawn. From their device areas they
would add about 12,000 um2 (Cout's 20 pF MIM 10,000 um2, the bias MIMs 3,200 um2 and about
600 um2 of transistors), so the macro is estimated at 0.065 mm2 before its own wiring. This is an
estimate, not a measured figure. The three inductors (Lg 11.45 nH, Ls 0.88 nH, Ld 2.62 nH) are
outside the macro and not counted.
