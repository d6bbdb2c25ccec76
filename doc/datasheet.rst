insband datasheet
=================

insband is a single-ended low-noise amplifier for 800 to 1000 MHz and 1800 to 2200 MHz in
SKY130. An inductively degenerated input device M1 with a fixed gate-source capacitor Cex and a
cascode M2 drives an LC tank and a source follower. In the low band the switch Msw bypasses the
series gate capacitor Cs and the switch Mbk adds the bank Cbank to the tank. In the high band
both switches are off, Cs is in series with the input loop and the tank resonates with Cfix
alone. The real part of the input, set by gm·Ls/Ct, is the same in both bands.

Every figure in this datasheet is from the schematic, simulated with ngspice on the kit's
models, with junction areas on every transistor, estimated wire capacitance (cw_*) in the core
and estimated series resistance (xrw_lg, xrw_s) at the core's gate and source ports. The core is
not drawn yet, so no figure is from an extracted layout, and the Verilog-A model is not built.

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
     - 12.4 nH
     - rfin and the core's lg port
   * - Ls
     - 0.74 nH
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
CI runs. The least margin there is the low band's S21 of 8.4 dB at ff_hot_caphigh.

Characteristics
---------------

S-parameter figures are taken with 50 ohm ports through 150 fF pads. Noise figure is from .noise
at the band centre with the source counted at 290 K. IIP3 is from two tones 20 MHz apart about
the band centre at -42 and -32 dBm each, and the lower of the two intercepts is given. Power is
the supply power from a transient after a supply ramp.

.. include:: characteristics.rst

Under mismatch (12 fixed-seed samples at tt) the least in-band S21 is 13.8 dB (low band) and
14.9 dB (high band), and the greatest in-band S11 is -7.06 dB and -7.87 dB.

.. image:: img/sparams.png

The plot and the table above are made by ``make datasheet`` (scripts/plots.py and
scripts/datasheet_table.py) from the last signoff runs.

The low band is matched on the upper skirt of its input resonance, which lies near 1150 MHz,
because the high band's noise figure at ss_hot binds the gate capacitance. The band's worst S11
is at 800 MHz.

Noise
-----

At 2 GHz and ss_hot the noise figure is 4.74 dB. The largest shares of the output noise are the
source (41 %, counted at the corner temperature in this list), M1 (35 %), the gate inductor Lg
(11 %), the cascode M2 (3.6 %) and the tank's de-Q resistor (2.0 %). M1's share is set by the
capacitance at its gate and around Cs, which divides the signal current before it reaches Ct.

Design values
-------------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Block
   * - M1
     - 220 fingers of 5 um, L 0.15 um, 11 mA
     - idcs
   * - M2
     - 200 fingers of 5 um, L 0.15 um
     - idcs
   * - Cex
     - 0.18 pF
     - idcs
   * - Cs
     - 0.80 pF
     - gatecap
   * - Msw
     - 6 fingers of 5 um (21 ohm at tt)
     - gatecap
   * - Cdc
     - 31 pF
     - gatecap
   * - Cfix, Cbank
     - 0.95 pF, 9.9 pF
     - tank
   * - Mbk, Rbank
     - 200 fingers of 5 um (0.6 ohm), 2 ohm
     - tank
   * - Rdeq
     - 260 ohm
     - tank
   * - Msf, Mn
     - 60 fingers of 5 um; 80 fingers of 5 um mirrored from vb (4.4 mA at tt, 3.7 to 5.7 mA over
       the corners)
     - buffer
   * - Cout
     - 20 pF
     - buffer

Bias
----

The bias block holds only nfet_01v8, MIM and res_high_po devices. The reference xmref is two of
M1's fingers and takes the 100 uA reference, so M1 runs at 110 times iref: 11.1 mA at tt and
9.4 to 13.6 mA over the four corners, as make probes prints. Rg (30 kohm) feeds the gate. The buffer
sink takes its gate from the same node through a 20 kohm and 3.2 pF filter. Its drain follows
vdd, so its current moves with the corner, from 3.7 to 5.7 mA. The bias block itself draws only
iref.

Area
----

No layout exists yet. From the device areas alone, the core (idcs, gatecap and tank) holds about
43 pF of MIM, or about 21,000 um2 at 2 fF/um2, and roughly 2,000 um2 of transistors, so it is
estimated at 0.03 mm2 before spacing and guard rings, against a budget of 0.12 mm2. This is an
estimate, not a measured figure.
