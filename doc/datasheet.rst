insband datasheet
=================

insband is a single-ended low-noise amplifier for 800 to 1000 MHz and 1800 to 2200 MHz in
SKY130. An inductively degenerated input device M1 with a fixed gate-source capacitor Cex and a
cascode M2 drives an LC tank and a source follower. In the low band the switch Msw bypasses the
series gate capacitor Cs and the switch Mbk adds the bank Cbank to the tank. In the high band
both switches are off, Cs is in series with the input loop and the tank resonates with Cfix
alone. The input resonance sits at 1183 MHz in the low band and at 1901 MHz in the high band at
tt, 1.61 times apart, so the low band is matched on the upper skirt of its resonance. At
resonance the real part of the input is 60.2 ohm in the low band against 30.9 ohm in the high
band, because the on resistance of Msw (21 to 34 ohm over the corners) is in series with the
loop. The resonance table under Characteristics gives every corner.

The fine-tune pin ft moves each band down to its lower LTE neighbour, 729 to 803 MHz and 1427 to
1518 MHz. Each of these ft modes switches a bank of its own into the drain tank, and both use the
low band's input with Msw on.

Every figure in this datasheet is simulated with ngspice on the kit's models, and each table
says which netlist it comes from and which run made it. Unless a table says otherwise, the run is
the last signoff run of the committed design (signoff/insband.toml, signoff/insband_crossings.toml,
signoff/insband_macro.toml and signoff/insband_core.toml). The whole macro (core, buffer, bias and
the band logic's routed cells) is drawn by layout/macro.py and simulated as Magic extracts it,
with wiring capacitance but no wiring resistance, so these figures are marked "extracted macro".
The series resistance of the drawn gate and source paths stands in the top level as xrw_lg and
xrw_s. Figures marked "model" come from the Verilog-A model fitted at the same corner, and the
band logic's figures come from its RTL and its routed netlist.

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
   * - ft
     - input
     - 1 (vdd) moves the selected band to 729 to 803 MHz (band = 0) or 1427 to 1518 MHz (band = 1)
   * - iref
     - input
     - 400 uA reference current into the pin
   * - vdd
     - supply
     - 1.62 to 1.98 V, decoupled beside the macro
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
     - 2.57 nH
     - vdd and the core's d port

Modes
-----

The band and ft pins select one of four modes. The band logic decodes them into four switch nets,
each buffered for its own switch gates.

.. list-table::
   :header-rows: 1

   * - band
     - ft
     - Band edges
     - Centre
     - LTE downlink bands
     - Msw
     - Mbk and Cbank
     - ft banks
   * - 0
     - 0
     - 800 to 1000 MHz
     - 900 MHz
     - 5, 8, 18, 19, 20 (upper part), 26
     - on
     - on
     - off
   * - 0
     - 1
     - 729 to 803 MHz
     - 766 MHz
     - 12, 13, 14, 17, 28
     - on
     - on
     - low ft bank on
   * - 1
     - 0
     - 1800 to 2200 MHz
     - 2000 MHz
     - 1, 2, 3, 4, 25, 39, 66
     - off
     - off
     - off
   * - 1
     - 1
     - 1427 to 1518 MHz
     - 1472 MHz
     - 11, 21, 32, 74, 75, 76
     - on
     - off
     - high ft bank on

.. list-table::
   :header-rows: 1

   * - Switch net
     - Decode
     - Drives
   * - msw_on
     - !band | ft
     - Msw, the bypass of Cs
   * - bk_on
     - !band
     - Mbk, the switch of Cbank
   * - lft_on
     - !band & ft
     - Mlft, the switch of the low ft bank Clft
   * - hft_on
     - band & ft
     - Mhft, the switch of the high ft bank Chft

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
CI runs. The least margins there are the low band's S21 of 8.69 dB at ff_hot_caphigh and 8.86 dB
at ff_hot_caplow, and S11 of -6.05 dB (low band) and -6.44 dB (high band) at ff_cold_caplow
(extracted macro, the last CI run at commit 969313f).

Every figure is taken with an ideal vdd. M2's gate, Ld, Rdeq and the buffer's drain return
through vdd, and the macro carries only 0.8 pF of decoupling, so vdd must be held stiff by
decoupling beside the macro. Behind package inductance with no decoupling beside the macro, the
gain falls below the specification and the 2 GHz mode can oscillate.

Operating limits
----------------

The kit's device details give 0 to 1.95 V as the range of the 1.8 V nfet's model. The
specification's supply reaches 1.98 V at ff_cold and at ff_cold_caplow, 30 mV above that range, so
every figure at those two corners comes from the model beyond the range that the kit states for
it, the supply alone included.

The stress rows, the project's own, hold the largest |VDS|, |VGS| or |VGD| of any MOS of the
macro, the band logic's cells included, at most 2.1 V, the largest supply plus 0.12 V, with one tone
of -10 dBm at each mode's centre from the 50 ohm source. Each runs at every corner of
signoff/insband.toml; the low band's and the low ft mode's also run at ff_cold_caplow in
signoff/insband_crossings.toml, the crossing where they came closest to the limit. The last
signoff run (extracted macro, commit 969313f) gave:

.. list-table::
   :header-rows: 1

   * - Mode, tone
     - tt (V)
     - ss_hot (V)
     - ss_cold (V)
     - ff_cold (V)
     - ff_cold_caplow (V)
     - Device at ff_cold or ff_cold_caplow
   * - low band, 900 MHz
     - 1.846
     - 1.672
     - 1.705
     - 2.029
     - 2.073
     - Mlft, off, drain to source
   * - high band, 2000 MHz
     - 1.808
     - 1.630
     - 1.866
     - 2.000
     - 1.988 (once)
     - Mlft, off, drain to source
   * - low ft, 766 MHz
     - 1.852
     - 1.674
     - 1.791
     - 2.026
     - 2.089
     - Msw, gate to source (ff_cold); Mhft, off, drain to source (ff_cold_caplow)
   * - high ft, 1472 MHz
     - 1.841
     - 1.670
     - 1.836
     - 2.036
     - 2.018 (once)
     - Mlft, off, drain to source (ff_cold)

At tt and ss_hot the largest figure is the on bypass switch Msw's gate to source, or in the high
band a pfet of the band logic's msw_on driver, at about the supply; at ss_cold it is the cascode
M2's drain to source. An off bank switch (Mbk, Mlft or Mhft) has its gate held at vss through its
19 kohm feed and its drain on a bank node that a divider from bkb holds at 0.485 vdd. Its MIM
couples the tank's swing onto that node almost whole, so at the fast cold corners the node's peak
sets the figure.

The stress benches were run once at each of the four crossings in all four modes (signoff sim of
signoff/insband_crossings.toml, extracted macro at commit b250dbd, the same circuit): at
ff_hot_caplow, ss_hot_caplow and ff_hot_caphigh every mode reads 1.63 to 1.72 V, and the figures
marked "once" above are from those runs. Only the low band and the low ft mode at ff_cold_caplow
came within 0.03 V of the limit, and they are rows. The high band at ff_hot_caplow gave no figure
under the bench's own rule: the lowest bank node still moved by 1.2 mV from one 5 ns window to the
next, also in a 60 ns run. Read again from the same run with a 10 mV tolerance, the largest figure
was 1.628 V, at the band logic's msw_on driver.

The swing at the bank nodes is wider than the room between vss and 2.1 V at the cold corners: at
-10 dBm an off bank node's lowest point falls below vss by up to 0.108 V (ml, high band, ss_cold),
0.102 V (mh, low ft, ff_cold_caplow) and 0.093 V (ml, low band, ff_cold), so the drain junction of
that switch is forward biased by that much at the swing's low point, against a turn-on near 0.6 V.
The junction's current was not simulated. A junction held reverse biased at the low point is an
aim of the project that is not met, and it is listed in signoff/pending with the reason (failure
note "Off switch at ff_cold_caplow past 2.1 V").

Largest input
~~~~~~~~~~~~~

-10 dBm at the mode's centre holds 2.1 V in every mode at every corner and crossing. At ff_cold the
tone's level was raised in 0.5 dB steps on the extracted macro at commit b250dbd (benches/stress.sp
rerun with its level changed, in the run folders of signoff sim of each stress bench at ff_cold):

.. list-table::
   :header-rows: 1

   * - Mode
     - Largest level within 2.1 V
     - Figure there (V)
     - Figure 0.5 dB above (V)
     - Device that sets it
   * - low band
     - -9.5 dBm
     - 2.069
     - 2.109
     - Mlft, off, drain to source
   * - high band
     - -9 dBm
     - 2.090
     - 2.136
     - Mlft, off, drain to source
   * - low ft
     - -8 dBm
     - 2.068
     - 2.108
     - Mhft, off, drain to source (Msw's gate to source up to -8.5 dBm)
   * - high ft
     - -9.5 dBm
     - 2.076
     - 2.115
     - Mlft, off, drain to source

At ff_cold_caplow only -10 dBm was run, with 27 mV (low band) and 11 mV (low ft) to spare, so the
largest level that holds at every corner and crossing is taken as -10 dBm in every mode.

Characteristics
---------------

S-parameter figures are taken with 50 ohm ports through 150 fF pads. Noise figure is from .noise
with the source counted at 290 K. IIP3 is from two tones 20 MHz apart at -42 and -32 dBm each,
and the lower of the two intercepts is given. The tones sit about the band centre in the two bands,
and on the 10 MHz grid in the ft modes (760 and 780 MHz, 1470 and 1490 MHz). Power is the supply
power from a transient after a supply ramp.

The rows of the ft modes are the project's own and use the bands' limits, except that the S21
peak must lie within 10 % of the mode's centre (689.4 to 842.6 MHz and 1324.8 to 1619.2 MHz).
The crossings run the bands' S-parameter, noise figure and IIP3 rows and the ft modes'
S-parameter rows, so the ft modes' noise figure and IIP3 cells there are empty, and the ft modes'
power is held at tt only.

.. include:: characteristics.rst

Under mismatch (12 fixed-seed samples at tt, extracted macro, the last CI run) the least in-band
S21 is 12.8 dB (low band) and 12.5 dB (high band), and the greatest in-band S11 is -7.44 dB and
-8.53 dB. The section on mismatch below gives the spread at the hot corners.

.. image:: img/sparams.png

.. image:: img/sparams_ft.png

The tables and plots of this section are made by ``make datasheet`` (scripts/datasheet_table.py
and scripts/plots.py) from the last signoff runs.

The low band is matched on the upper skirt of its input resonance, so its worst S11 is at
800 MHz at every corner. In the high band the corners with high MIM capacitance are worst at
2200 MHz and those with low MIM capacitance at 1800 MHz. The input resonance of each mode, where
the reactance seen from the pad rises through zero, and the resistance there:

.. include:: resonance.rst

The output is a source follower with an output resistance near 14 ohm (the model's rout at tt),
so it drives the mixer's input as a voltage and is not matched to 50 ohm. In-band S22 is poor:
-4.6 dB in the low band and -4.4 dB in the high band at tt, and -3.0 and -2.8 dB at ff_cold, where
the follower is strongest. No row of the specification judges S22. Reverse isolation is better than
56 dB in both bands. The greatest S22 and S12 over each band, as the sp_lb and sp_hb benches
print them:

.. include:: reverse_table.rst

Power
-----

Only the power at typical is a row of the specification (29.35 mW against 30 mW, extracted
macro). The project's row power_ft holds the greater of the two ft modes to the same 30 mW at tt
(29.36 mW). The power bench runs both bands with ft low and the power_ft bench both ft modes:

.. include:: mode_power_table.rst

The power bench (ft low) was run at the other corners too, by ``make power-corners`` outside the
rows (extracted macro):

.. include:: power_table.rst

The fast cold corner draws 40.7 mW, because the mirrored currents of M1 and the buffer rise with
the supply and the faster devices.

M1 and the buffer sink both mirror the reference xmref, so the reference's own mismatch moves the
whole supply current. The stretch row power_mm holds the mean plus three sigma over 30 mismatch
samples at tt to 30 mW. It is missed and gates nothing:

.. include:: spread_table.rst

xmref is eight of M1's 5 um fingers and takes 400 uA, four times the gate area and the current of
the first design's two fingers at 100 uA, at the same current density as M1. Over the same 30
samples the sigma of supply power fell from 1.45 mW to 0.65 mW, and the reference's extra 0.3 mA
added 0.54 mW at tt. The ft banks' switches and later the bank nodes' dividers added devices to
the netlist, so the fixed seeds drew other samples: 0.83 mW with the ft banks, and 0.61 mW in the
last signoff run (commit 969313f, the table above). The row would need a sigma under 0.23 mW at
today's mean, or about 1.1 mW less mean power, which only M1 and the buffer sink can give, out of
the low band's gain at the hot corners and the high band's IIP3 at ss_cold.

Mismatch
--------

M1 (27.5 times xmref) and the buffer sink (9.25 times) copy the threshold mismatch of the one
reference, so a sample's gain follows its supply current. The table gives the worst sample, the
mean and the sigma over 30 fixed-seed samples on the extracted macro at the typical corner, at
ss_hot, where the low band has the least gain, and at the crossing ff_hot_caphigh, where it has the
least of all:

.. include:: mismatch_table.rst

Each sample's least low-band S21 at ss_hot against its own supply power at tt:

.. image:: img/mismatch.png

The reference was sized for this spread. xmref is eight of M1's 5 um fingers at M1's current
density (400 uA), with shorted dummy fingers on both sides, so the mirror ratio tracks over the
corners. With two fingers at 100 uA, the same 30 samples gave a sigma of 1.46 mW in supply power and
0.29 dB in the low band's least S21 at ss_hot, and 9 of 30 samples missed 8 dB at ff_hot_caphigh
(make mismatch at commit f253f4e). Four times the gate area halves the threshold spread. The low
band's peak also moved from 904 to 921 MHz at tt, so that at 125 C the high MIM corner loses as much
at 1000 MHz as the low MIM corner loses at 800 MHz (doc/failures/mismatch-yield.rst). The rows
s21_lb_mm_hot, s21_hb_mm_hot, s11_lb_mm_hot and s11_hb_mm_hot hold every sample to the
specification's limits at ss_hot and at the crossings ff_hot_caphigh and ff_hot_caplow in CI. In
the last CI run (commit 969313f, with the ft banks and the bank nodes' dividers), the least
low-band S21 over those samples is 8.48 dB at ff_hot_caphigh and the greatest high-band S11 is
-6.66 dB at ff_hot_caphigh and -6.54 dB at ss_hot, 0.09 dB above its nominal figure, because the real part of the input in that
band is gm·Ls/Ct and the reference's spread moves M1's gm by about 1 % (one sigma).

Noise figure and IIP3 under mismatch are recorded outside CI by ``make yield`` (doc/yield.csv,
30 samples each, extracted macro at commit 3870f79, with the ft banks and the bank nodes'
dividers). The mismatch table above was made by ``make mismatch`` on the same commit. Every
sample holds its limit:

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Worst sample
     - Mean
     - Sigma
     - Samples missing the limit
   * - noise figure at 900 MHz
     - ss_hot
     - 4.69 dB
     - 4.64 dB
     - 0.022 dB
     - 0 of 30
   * - noise figure at 2 GHz
     - ss_hot
     - 4.80 dB
     - 4.72 dB
     - 0.031 dB
     - 0 of 30
   * - IIP3 about 900 MHz
     - ss_cold
     - -8.73 dBm
     - -8.38 dBm
     - 0.18 dB
     - 0 of 30
   * - IIP3 about 2 GHz
     - ss_cold
     - -11.38 dBm
     - -10.92 dBm
     - 0.23 dB
     - 0 of 30

The nominal S11 margin is under 0.5 dB at one corner in each band, -6.05 dB (low band, 800 MHz)
and -6.44 dB (high band, 1800 MHz), both at ff_cold_caplow. The input's own Q sets the match over
the MIM corners there, and neither change above moves it. No mismatch run was made at that
corner.

Noise
-----

The noise figure across each band, from the 21-point nf_lb and nf_hb runs of the signoff run,
and across each ft mode in 1 MHz steps, from the nf_lft and nf_hft runs (extracted macro):

.. image:: img/noise.png

.. image:: img/noise_ft.png

The rows of the specification hold the band centres. At ss_hot the upper edges of both bands
exceed 5 dB (5.03 and 6.07 dB), which no row judges. At 2 GHz and ss_hot the largest single
shares of the output noise are the source (41.5 %, counted at the corner temperature in this
list), the gate inductor Lg (10.0 %), the de-Q resistor Rdeq (2.4 %), the drain inductor Ld
(1.4 %), the gate side's drawn series resistance xrw_lg (1.4 %) and the source inductor Ls
(0.9 %). Ra, the return of the switch node A, is the largest device inside the macro after Rdeq
(0.36 %). The rest is spread over the extracted fingers of M1, M2 and the buffer, each at 0.2 %
or less.

Fine-tune modes
---------------

The ft modes keep the low band's input and retune only the drain tank. In the low ft mode Mlft
adds Clft (5.75 pF) beside Cbank, which moves the tank from 900 to 766 MHz. In the high ft mode
Mbk stays off and Mhft adds Chft (2.0 pF) beside Cfix, which moves the tank from 2 GHz to
1472 MHz, while msw_on turns Msw on so that the series Cs is bypassed. The decode therefore
splits Msw from Mbk, and msw_on alone is set in the high ft mode. A switch of its own at lg, b or
g could retune the input for each ft mode, but its junctions would load those nodes in the 2 GHz
mode, where the shunt capacitance at A, B and G sets the noise figure and the match. No switch
was added there.

Each bank switch is sized for the same share of the tank voltage as Mbk. A closed switch carries the
bank's current at zero drain voltage, and the voltage across it is about omega C R of the tank's,
for a bank C and a switch resistance R. The low band's IM3 slope was bent by Mbk's distortion until
that share came down to about 0.03 (the failure note on the low-band IM3 slope). Mlft is 86 fingers
of 5 um (about 1.4 ohm) for Clft at 766 MHz, and Mhft is 70 fingers of 5 um (about 1.7 ohm) for Chft
at 1472 MHz, which keeps both near 0.03. Like Mbk, each switch has a 19 kohm poly gate feed. While a
switch is off, a divider of res_high_po arms from bkb to vss, about 117 kohm above and 111 kohm
below, holds its bank node at 0.485 vdd, and the tank swing, which its MIM couples onto the node
almost whole, rides about that level. The level sits 3 % below vdd/2 because the swing at
ff_cold_caplow is wider than 2.1 V peak to peak and taller above its centre than below it (failure
note "Off switch at ff_cold_caplow past 2.1 V"). Held at vdd, as in the first design, the node's
peak took the off switch to about 3.1 V of VDS at -10 dBm (failure note "Off bank switches beyond
the device range at -10 dBm"). bkb is one net for all three dividers, decoupled by 0.8 pF of MIM and
tied to vdd in the macro; it is the net that a power-down pulls to vss, since an on switch draws its
divider's top arm, about 17 uA at 1.98 V. The divider's 57 kohm Thevenin resistance keeps the
settling that the mode bench's rows hold after each toggle.

In the 2 GHz mode both ft banks are off but still load d, through their off switches' drain
capacitance in series with the MIM and through the banks' bottom plates and wiring. About 0.3 pF
was budgeted for them and given back by a smaller Cfix. Rfix was raised beside it, because the
loss of the series branch falls with the square of its capacitance, and the branch must keep
de-Q'ing the high band. At 0.485 vdd the off switches' drain junctions sit about 1 V reverse
biased instead of 2 V, and add about 0.08 pF to the 2 GHz tank. Ld went from 2.62 to 2.57 nH with
the banks resized (Cbank 9.17 pF, Clft 5.75 pF, Chft 2.02 pF), halfway to a full retune, because
lowering Ld takes gain from the low band's edges at the hot corners, which its mismatch rows need
(failure note "Off bank switches beyond the device range at -10 dBm"). Against the design with the
bank nodes at vdd, the signoff runs read 0.23 dB less of the low band's least S21 at ss_hot (9.20
against 9.43 dB) and at ff_hot_caphigh (8.69 against 8.91 dB), and 0.68 dB less of the high band's
at ss_hot (9.56 against 10.24 dB).

The two ft bands are narrow, 74 and 91 MHz wide, or 10 % and 6 % of their centres. The MIM
corners move the tank by about 6 % either way, so a peak inside the band could not hold at every
corner. The peak rows therefore hold the peak within 10 % of the centre, and the S21 rows hold the
gain across the band. The two-tone analysis reads whole cycles in a 100 ns window, so its tones
and their third-order products must lie on the 10 MHz grid. The ft modes use 760 and 780 MHz and
1470 and 1490 MHz, inside their bands.

Two rows of the ft modes are missed. Each is listed in signoff/pending after three recorded
attempts, and neither gates a row of the specification:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Cause
   * - s11_lft, S11 greatest over 729 to 803 MHz
     - at most -6 dB
     - -5.77 dB (-5.24 dB at the crossing ff_cold_caplow)
     - ss_cold, ff_cold_caplow and ss_hot_caplow (low MIM and cold corners)
     - The input is the low band's, with its resonance near 1184 MHz at tt, above the band, so
       the match is thinnest at 729 MHz.
   * - nf_hft, noise figure at 1472 MHz
     - at most 5.0 dB
     - 5.77 dB
     - ss_hot
     - Msw's on-resistance, about 34 ohm at ss_hot, is in series with the input loop at
       1472 MHz.

Band switching
--------------

The band and ft pins drive the band logic, whose four buffered outputs drive the gates of Msw,
Mbk, Mlft and Mhft through their poly feeds. A change of mode is complete, with S21 within 1 dB of
its settled value, 200 ns after the pin crosses half the supply. The mode bench powers the
amplifier up from a supply and reference ramp in the low band and then moves one pin at a time
through 1 kohm with 1 ns edges: band up at 16 us into the high band, ft up at 21 us into the high
ft mode, band down at 26 us into the low ft mode and ft down at 31 us back into the low band. It
measures S21 with -40 dBm tone bursts at the new mode's centre, 200 ns after each toggle and
again 3 and 4 us after it, once the bias has settled. Settling is counted until the supply
current stays within 1 % of its final value. The project's rows hold the S21 change to 1 dB and
the settling to 200 ns after every toggle.

.. include:: mode_table.rst

Power-up takes 7 to 9 us in the low band, because the gate feed Rg charges the 31 pF Cdc. In the
high band Msw is off, so Cdc charges through Rg and Rb in series, and power-up takes longer than
9 us. After a toggle the low band settles with the switch gates' RC. The high band's slower tail is
the bank node recharging through its bias resistor, so S21 at 2 GHz is still 0.08 to 0.38 dB from
its final value at 200 ns. Into the ft modes the S21 change is at most 0.009 dB (low ft mode) and
0.006 dB (high ft mode), and the supply settles within 35 ns and 20 ns. The bench keeps its tones
off outside short bursts and forces the solver's steps inside them, which reads absolute S21 about
0.1 dB low against the AC benches. The change between bursts, which the rows judge, is stepped the
same way in both.

Band logic
----------

The band logic insband_ctrl (rtl/insband_ctrl.sv) is combinational: it decodes band and ft into
msw_on, bk_on, lft_on and hft_on (the decode table under Modes) and buffers each for its switch
gates. It has no clock, no reset and no state. The stock OpenROAD flow builds it for sky130hd by
flow/run.sh, and ip/ctrl.sp, which every analog bench simulates, holds the same cells in the same
order. The flow script fails if the two differ.

.. list-table::
   :header-rows: 1

   * - Cell
     - Role
   * - sky130_fd_sc_hd__clkdlybuf4s15_1
     - the flow's input port buffers on band and ft, and the output buffer of msw_on
   * - sky130_fd_sc_hd__inv_2
     - bk_on = !band
   * - sky130_fd_sc_hd__nand2b_1
     - msw_on = !band | ft
   * - sky130_fd_sc_hd__nor2b_1
     - lft_on = !band & ft
   * - sky130_fd_sc_hd__and2_1
     - hft_on = band & ft
   * - sky130_fd_sc_hd__buf_16
     - drive bk_on, lft_on and hft_on, from the flow's repair for their gate loads

The flow times band and ft to the four outputs against a 100 ns virtual clock, with 5 ns of input
delay and a 5 % early and late derate. The time that each 19 kohm gate feed takes to charge its
switch is kept outside the macro as output delay, and each output is loaded with its switch's
gate capacitance at 1.74 fF per um of width:

.. list-table::
   :header-rows: 1

   * - Output
     - Load (pF)
     - Output delay (ns)
   * - bk_on
     - 1.74
     - 75
   * - lft_on
     - 0.75
     - 35
   * - hft_on
     - 0.61
     - 30
   * - msw_on
     - 0.052
     - 5

At the slow corner the hd library at ss, 1.60 V and -40 C is used, since it is slower on this path
than the one at 100 C, and at the fast corner the library at ff, 1.95 V and -40 C.

.. list-table:: Band logic, from the logic and flow benches of the last signoff run
   :header-rows: 1

   * - Figure
     - Value
   * - testbench, failed checks (of 240)
     - 0
   * - power-up test, unknown outputs (2020 samples from time zero)
     - 0
   * - routing violations, antenna violations
     - 0, 0
   * - setup slack, slow and fast
     - 16.43 ns, 18.68 ns
   * - hold slack, slow and fast
     - 1.33 ns, 0.50 ns
   * - slew and capacitance violations, both corners
     - 0

The timing uses the flow's one nominal parasitic extraction at both corners. The routed netlist is
not simulated at gate level. In a single transient of a band toggle on the extracted core at tt,
run while the first band logic (one switch net, before the ft pin) was sized and not kept as a
bench, buf_16 gave a supply current peak of about 1.4 mA, and its output switched in under 0.1 ns
because the 19 kohm gate feeds shield the gates.

Verilog-A model
---------------

model/insband.va models the whole amplifier between rfin and rfout in both bands: a series input
loop whose capacitor voltage drives a transconductor with tanh compression, a parallel drain tank,
and an output stage with its own compression. Four white sources carry its noise. The band pin
blends the two bands' parameter sets through a tanh about half the supply. The parameters are
fitted at each corner from runs of insband_macro through its eight ports, each with its real
neighbours: the input network with the drain held in an AC short, the tank with Ld and the
buffer's input, and the buffer from an ideal source at d into the pad and 50 ohm. The model bench
(``python3 -m model``) fits the small-signal parameters from AC runs alone, runs the model and
compares its S21 at the band centres with a sweep of the whole amplifier on transistors, which the
fit never reads. The rows hold the error to 1 dB at every corner. The model_full bench
(``python3 -m model --full``) adds M1's DC transfer, the noise runs and the buffer's two tones and
gives the model's noise figure and IIP3, which no row judges. ``make model-full`` runs it at the
four corners for the table below. model/README.md lists the equations and parameters.

.. include:: model_table.rst

The ft modes are compared on S21 alone, at 766 and 1472 MHz, in the second table. Noise figure
and IIP3 are compared in the two bands only.

Because each stage is fitted exactly at the centre, the centre S21 agrees to 0.015 dB. At the band
edges, which no row judges, the model is up to 0.51 dB off (1800 MHz at ff_cold, from the model
bench's printed sweep in the last CI run). Its noise figure is within 0.12 dB of the nf bench. Its
IIP3 lies between 1.6 dB above the ip3 bench (low band at ss_hot) and 1.9 dB below it (high band at
ff_cold), because it carries the third-order terms of M1
and of the buffer (from a two-tone run) but not the distortion of the cascode and of Mbk at zero
drain voltage, nor any cancellation between the stages. Records made through the model, such as
the blocker record below, share that limit. M1's term comes from its DC transfer against the
reference's own gate voltage v(iref), which is M1's gate voltage at DC because Rg carries no DC
current.

Blockers
--------

``make blocker-record`` fits the model at tt with its own run of the model_full bench and sweeps a
-50 dBm tone across each band through the model, with a blocker from the same 50 ohm source at
the other band's centre or 20 MHz outside the band, at -40 to -10 dBm:

.. image:: img/blocker.png

.. include:: blocker_table.rst

A blocker at the other band's centre costs at most 0.43 dB at -10 dBm, because the input
resonance of the selected band filters it before M1. One 20 MHz outside the band passes the input
almost as the tone does, and the model puts the 1 dB desensitisation between -17.0 and -15.5 dBm
in the low band and between -18.7 and -16.8 dBm in the high band. -10 dBm is the largest level
recorded, because one tone of -10 dBm at each mode's centre keeps every MOS within the stress
rows' 2.1 V at every corner and crossing (section Operating limits; a blocker off the centre was
not run through the stress bench), and the off bypass switch still has 0.42 V of margin to its
threshold in the high band (``make msw-blocker``, schematic core at ss_hot, the lowest-threshold
corner). The record was made through the model fitted to the extracted macro at tt (commit
3870f79).

``make blocker-check`` runs the same case at -20 dBm on transistors (extracted macro, tt, commit
3870f79). There the gain drops by 0.50 dB in the low band (780 MHz blocker) and 0.49 dB in the high
band (2220 MHz blocker), against 0.37 and 0.49 dB through the model. Under a large blocker M1
rectifies part of the swing and its current rises, which the model does not carry, so the
record's low-band drops and 1 dB points are optimistic, by about 0.13 dB at -20 dBm and more
above it.

Design values
-------------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Block
   * - M1
     - 220 fingers of 5 um, L 0.15 um, 11.5 mA and 163 mS at tt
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
     - 0.2 pF, about 400 ohm in series
     - tank
   * - Cbank
     - 9.17 pF
     - tank
   * - Mbk, Rbank
     - 200 fingers of 5 um (0.6 ohm), about 1.2 ohm (80 stripes)
     - tank
   * - Clft, Mlft
     - 5.75 pF; 86 fingers of 5 um (about 1.4 ohm)
     - tank
   * - Chft, Mhft
     - 2.0 pF; 70 fingers of 5 um (about 1.7 ohm)
     - tank
   * - gate feeds of Mbk, Mlft and Mhft; bank node bias
     - 19 kohm each; a divider at each bank node, about 117 kohm from bkb (vdd in the macro) and 111 kohm to vss, for 0.485 vdd
     - tank
   * - xcbkb
     - 0.8 pF from bkb to vss
     - tank
   * - Rdeq
     - 260 ohm
     - tank
   * - Msf, Mn
     - 60 fingers of 5 um; 74 fingers of 5 um mirrored from vb (9.25 times xmref, about 4.3 mA at tt)
     - buffer
   * - Cout
     - 20 pF
     - buffer

Extraction adds 4 to 6 % across every MIM, which the drawn sizes allow for.

Bias
----

The bias block holds only nfet_01v8, MIM and res_high_po devices. The reference xmref is eight of
M1's fingers and takes the 400 uA reference, so M1 runs at 27.5 times iref: 11.5 mA at tt and 9.7
to 14.1 mA over the four corners, as make probes prints on the schematic. xrref (11.7 ohm)
degenerates the reference by 27.5 times the drawn source resistance of the core (0.42 ohm), so the
mirror ratio holds. The macro's 0.08 ohm strap from the core to the s pin lowers M1's current by
about 1 %. Rg (30 kohm) feeds the gate. The buffer sink takes its gate from the same node through
a 20 kohm and 3.2 pF filter. Its drain follows vdd, so its current moves with the corner, from
about 3.7 to 6.0 mA (the extracted power bench's supply current less iref and M1's current from
the schematic probes). The bias block itself draws only iref.

Layout
------

.. image:: img/layout.png

The macro (left in the picture, the core alone on the right) is drawn by layout/macro.py with
klayout.db. It places insband_core at its own origin, the buffer against the core's right side so
that the supply and ground rails run straight on, the bias under M1 and the band logic under the
buffer. The band logic is the routed GDS of the stock OpenROAD flow, placed as the flow writes
it. Every strap between the blocks is a rectangle drawn by coordinates. The RF straps are short:
d runs 6 um in met4 from the top of Rdeq to the follower's gate, and the bias's g strap rises in
met4 to M1's lower gate bar. The pins are listed in the README with their sides, layers and boxes.
``make lef`` writes the LEF abstract with Magic, and signoff/insband_macro.toml checks it against
the GDS beside DRC and LVS. ``make layout-png`` draws the picture above from the built GDS.

layout/core.py draws insband_core from the kit's layer map: gatecap on the left (Cs, Msw, Ra, Rb
and Rgsw beside Cdc), idcs in the middle (Cex, M1 and M2 above it) and the tank on the right (Mbk,
Cfix over Rfix, the rows of Rbank, Cbank, bk's divider, Rgbk and Rdeq, and the two ft banks with
their switches, gate feeds and dividers beside the MIM on bkb). M1 is four rows of 55 fingers
with shared contact columns. Every finger is contacted at both ends, on poly bars that the rows
share, and the bars are joined in met1 at both sides of the array and fed along the top and bottom
bars in met2 to met4 from the top plate of Cex. M1's source and drain columns are strapped in met2
and met3 to 4 um met3 collectors, the source one to s. layout/buffer.py and layout/bias.py draw
their blocks with the same device helpers. The bias reference xmref is eight of M1's 5 um fingers
in M1's orientation, with two shorted dummy fingers on each side, and sits against the core's bottom
edge under M1. Each MIM's bottom plate is on the net that the schematic gives it, and every
transistor array has a p+ substrate ring on vss. The layout scripts read the MIM sizes from the
schematics.

Each bank node's divider is four 0.35 um res_high_po stripes side by side: the two halves of the
bottom arm, then the two halves of the top arm, each pair joined at its far end. The node's two
ends lie in the middle, so the node has one short met3 link to its bank, from the bank column beside
Mbk for bk and from a corner of the bank's bottom plate for ml and mh. The ft dividers hang beside
Clft and Chft for this reason. The longer runs are on vss and bkb, which carry no signal. bkb runs
in met4 along the tank's lower edge to xcbkb, right of Chft, and leaves the core's lower edge as a
port of its own. layout/macro.py ties it to vdd with a met5 strap from the supply run over the band
logic, so that the band logic can drive it later without a change to the core. layout/core.py reads
each arm's length from ip/tank.sp, and the tank has room for arms of 80 to 160 um, top and bottom
unequal, and for Cbank, Clft and Chft 3 % larger in side. Scratch copies of the schematic with the
three banks that much larger, and with the arms at 158 to 160 um or at 80 to 81 um against 155.5 to
160 um, were drawn clean in DRC and LVS of insband_core, and the first of them also of
insband_macro.

The extracted macro holds 1006 transistors (917 nfet_01v8 fingers and the band logic's
89 pfet_01v8_hvt), and its wiring capacitance comes to 6.36 pF, much of it across the MIMs
themselves. The wiring capacitance at the nets that matter most, from the extraction of
signoff/insband_macro.toml on the macro with the bank-node dividers:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted macro
     - Schematic estimate of the first circuit
   * - g
     - 68 fF to vss, 68 fF to s, 51 fF to x (M1's drain)
     - 20 fF
   * - b
     - 225 fF to vss (Cdc's bottom plate)
     - 263 fF
   * - lg
     - 20 fF to vss
     - 21 fF
   * - d
     - 209 fF to x, 62 fF to vss, 52 fF to vdd, 12 fF to the follower's output, and across the
       banks' plates 404 fF (Cbank), 254 fF (Clft) and 91 fF (Chft)
     - 30 fF
   * - s
     - 246 fF to x, 32 fF to vss
     - 21 fF
   * - follower output
     - 94 fF to vss, 64 fF to vdd (the two arrays' straps; Cout's bottom plate is on rfout)
     - none
   * - bk, ml, mh
     - 258, 142 and 102 fF to vss, and 0.7, 1.4 and 1.1 fF to bkb, which is vdd in the macro
     - none
   * - bkb
     - 62 fF to vss and 5.6 fF to bk_on besides xcbkb, in the extraction of insband_core
     - none

Magic's extraction of the previous layout, with one 57 kohm resistor from vdd at each bank node
(signoff extract with the same configuration), gave 257, 142 and 102 fF from bk, ml and mh to vss
and under 0.3 fF to vdd. To vss and bkb together, the dividers add 0.6 to 1.4 fF at each node.

The follower output's capacitance cost the high band 0.4 to 1.2 dB of IIP3 against the runs with
the buffer as a schematic. With Cout's bottom plate moved to rfout, 0.1 dB of it came back at
ss_cold (doc/failures/macro-wiring.rst).

The series resistance of the drawn paths, which a capacitance-only extraction does not carry, is
estimated from the drawn geometry with the kit's sheet and contact resistances. The gate side
comes to about 1.7 ohm (M1's poly fingers and their contacts 1.0, gate collectors and bars 0.3,
plates and straps 0.4) and the source side to about 0.5 ohm, of which the macro's 57 um strap
from the core's s port to the pin is 0.08 ohm. Both are over the 1.5 ohm and 0.3 ohm first
budgeted, and xrw_lg and xrw_s carry the drawn estimates in every bench.

Before the ft banks, the two-tone run ip3_hb at ss_cold took 2 min 53 s of ngspice on the
extracted macro (one thread, beside other jobs), against 2 min 27 s at ss_hot with the core alone
extracted and 4 s on the schematic. With the ft banks it took 889 s in the last signoff run, beside
fifteen other runs on 8 cores.

Area
----

The drawn macro measures 545 um by 227.6 um, 124,042 um2 (0.124 mm2, from LVS of
signoff/insband_macro.toml), against the project's budget of 0.15 mm2. The core inside it
measures 65,448 um2 (0.065 mm2, from LVS of signoff/insband_core.toml) against its budget of
0.12 mm2. The three inductors (Lg 11.45 nH, Ls 0.88 nH, Ld 2.57 nH) are outside the macro and
not counted.
