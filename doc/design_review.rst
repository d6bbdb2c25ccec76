Design review
=============

The plan was reviewed once before design work, and a second reading of it raised two more
cases. Each finding is listed with its failing case, its severity, what was done and the test
or run that covers it. In the first two reviews and the later checks, figures are from the
signoff runs of signoff/insband.toml and signoff/insband_crossings.toml with the core extracted
and the buffer, bias and band logic as schematics, unless a row says otherwise. The datasheet
gives the same rows on the extracted macro. The macro's review quotes runs on the extracted
macro.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Msw with its nodes at vb had no overdrive at ss_cold, so the low band lost its bypass,
       and a switch wide enough for 2 ohm loaded A and G with 0.3 pF.
     - serious
     - Cdc sits between the switched pair and G. A and B return to vss through 57 kohm
       res_high_po, so Msw's gate sees the whole supply (0.84 V of overdrive at ss_cold).
       The width came from a sweep, not from an on-resistance target: 6 fingers (30 um,
       21 ohm at tt, 34 ohm at ss_hot).
     - make probes prints msw_vov_v and msw_ron_ohm at every corner; make sweep-msw
       (doc/msw_sweep.csv)
   * - 2
     - Model rows compared the model with the runs it was fitted to, so they could not fail.
     - serious
     - The model bench fits its parameters only from block runs at the corner, each block with
       its real neighbours as load (input network with M1, tank with the buffer, buffer into
       the pad and 50 ohm), and compares the model's band-centre S21 with a sweep of the whole
       amplifier on transistors that the fit never reads.
     - rows model_lb and model_hb at every corner (worst 0.013 dB, high band at ss_hot); fault
       fit_gm, which reads gm at the other band's centre, moves the error to 10 to 12 dB and
       fails model_lb
   * - 3
     - Tones switched on at t = 0 ring the tank, and a window from 0 ns read a -13 dBm
       intercept as +28 dBm.
     - serious
     - The ip3 decks settle 20 ns before a 100 ns whole-cycle window. rfmeas refuses a run
       unless the IM3 slope is 3 +- 0.3, the fundamental slope 1 +- 0.1 and IM3 is 20 dB
       above the empty bins, and reports the lower intercept.
     - tests/test_ip3.py (known cubic within 0.2 dB, the same cubic with a ring refused)
   * - 4
     - With the source resistor at the corner temperature, a 5.3 dB high-band figure read
       4.4 dB at 125 C.
     - moderate
     - rfmeas rescales the source's own contribution to 290 K and refuses a run whose source
       ran at another temperature. The noise decks use the default solver.
     - tests/test_nf.py (6 dB pi attenuator: 5.31, 6.11 and 7.07 dB at -40, 27 and 125 C)
   * - 5
     - A dropped Msw finger hides inside LVS's 1% size tolerance.
     - moderate
     - The layout fault leaves Msw's gate unconnected, which LVS sees as a net mismatch.
     - fault core_gate_open in signoff/insband_core.toml (tests/faults/core_gate_open.patch
       to layout/core.py); LVS of insband_core fails on the patched copy
   * - 6
     - High-band S11 over the MIM corners did not close at 15 to 18 nH.
     - serious
     - Lg + Ls is 13.2 nH. The switch is kept narrow, because its junctions, not its
       on-resistance, narrowed the high-band match.
     - rows s11_lb and s11_hb at every corner (worst -6.57 dB, high band at ss_hot) and at the
       crossings (-6.10 dB at ff_cold_caplow); on the extracted core the loop was cut to
       12.3 nH for a wider match (doc/failures/high-band-match-extracted.rst)
   * - 7
     - High-band noise figure at ss_hot did not close on hand numbers (5.3 dB).
     - serious
     - Met on the extracted core at 4.66 dB (4.74 dB on the first circuit's schematic) after the
       shunt capacitance at A, B and G was cut (doc/failures/high-band-noise.rst). nf_hb lists
       its contributors in its log and prints the figure at the band edges.
     - row nf_hb at every corner
   * - 8
     - At a 15 dB typical peak, S21 at 2.2 GHz fell to 7.2 dB at ss_hot.
     - moderate
     - Typical S21 of 16.3 dB (low band) and 17.5 dB (high band) at the centres, with the
       loaded Q near 3.5 in both bands.
     - rows s21_lb and s21_hb (least 8.81 dB, low band at ss_hot; 8.27 dB at ff_hot_caphigh)
   * - 9
     - IIP3 against gain: the cold corners cost about 1.8 dB, and M1's own IIP3 is worse in
       the low band.
     - moderate
     - Typical gain held under 18.5 dB. The bank switch was widened and given a linear de-Q
       resistor, because its distortion at vds = 0 bent the low-band IM3 slope
       (doc/failures/low-band-im3-slope.rst).
     - rows iip3_lb and iip3_hb at every corner (worst -9.6 dBm, high band at ss_cold, after the
       extracted high band was de-Q'd by xrfix, doc/failures/high-band-iip3-extracted.rst)
   * - 10
     - Once drawn, finger-by-finger extraction may make a two-tone run take minutes.
     - moderate
     - Measured before the layout key was set: the first drawing had 626 transistors and
       ip3_hb at ss_hot took 3 min 4 s. M2 was redrawn as 100 fingers of 10 um (the switches
       keep 5 um fingers, doc/failures/wide-finger-noise-nan.rst), leaving 526, and the run
       takes 2 min 27 s against 4 s on the schematic. All rows stay on the extracted core.
     - timed signoff sim of ip3_hb at ss_hot on the extracted core (2 min 27 s); the three
       signoff runs take 227 s, 169 s and 93 s on 8 cores
   * - 11
     - The input budget point missed S11 and the noise figure at ss_hot, because it left out
       M1's Miller capacitance and treated Cex as tracking the MOS.
     - serious
     - The sweep confirmed the shunt capacitance at G and on both sides of Cs as the
       high-band noise lever. Cdc is 31 pF with its bottom plate on B. On the extracted core,
       Cex is 0.255 pF (with about 68 fF of drawn wiring from g to s beside it) and the match
       is centred over the MIM corners together with the transistor corners.
     - rows nf_hb, s11_hb at every corner; signoff/insband_crossings.toml
   * - 12
     - gm of 170 mS needs an M1 whose own capacitance exceeds Ct.
     - minor
     - M1 is 220 fingers of 5 um at 11.6 mA and gm 164 mS at tt (cgs 827 fF, cgd 269 fF).
       Over the corners its current runs from 10.0 to 14.2 mA and its gm from 130 to 256 mS,
       because the mirror from the two-finger reference does not track across corners
       exactly.
     - make probes prints m1_id_ma, m1_gm_ms, m1_cgs_ff and m1_cgd_ff at every corner
       (825 and 270 fF at tt, overlap included)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - No run carried M1's gate resistance or the wiring resistance, so a high-band noise
       figure could pass on the schematic and miss in silicon.
     - moderate
     - M1's poly fingers are contacted at both ends in layout/core.py, on bars that the rows
       share. xrw_lg and xrw_s stay in the top level in series with the extracted core's lg
       and s ports and now carry the estimates from the drawn geometry, 1.7 ohm and 0.42 ohm,
       both over the first budget (the breakdown is beside them in ip/insband.sp). xrref
       degenerates the bias reference to match xrw_s, since it carries M1's dc current.
     - LVS of insband_core (the gate contacts are in the matched layout); row nf_hb (4.66 dB
       at ss_hot with both resistors)
   * - 2
     - Fast transistors with low MIM capacitance ran nowhere, though gain is highest there.
     - moderate
     - Run at ff, 1.98 V, -40 C and ff, 1.62 V, 125 C, both with low MIM. IIP3 held there,
       but S11 missed (-5.87 dB, high band), so the match was retuned over both crossings
       (doc/failures/ff-low-mim-match.rst).
     - signoff/insband_crossings.toml, run by CI: S21, S11, peak, k, noise figure and IIP3 rows
       at these two crossings and two more (slow and hot with low MIM, fast and hot with high MIM)

Review of the drawn macro
-------------------------

The plan for the drawn macro and the fine-tune pin had its own review before either was built.
Findings 13 to 16 are on the fine-tune pin and 17 and 18 on the macro. Finding 19 came later, from 30-sample mismatch runs of the landed macro with a seed other than
CI's, and changed the plan's bias and its rows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 13
     - A switch of its own at lg, b or g to retune the input for the ft modes would load those
       nodes in the 2 GHz mode, where the shunt capacitance at A, B and G sets the noise figure
       and the match.
     - serious
     - No switch was added at the input. Both ft modes use the low band's input with Msw on, and
       the decode splits Msw from Mbk (msw_on = !band | ft, bk_on = !band), so the high ft mode
       has Msw on and Mbk off. Two of the ft modes' rows are missed and listed in
       signoff/pending: S11 near 729 MHz at the low-MIM and cold corners (-5.77 dB at ss_cold, -5.24 dB at ff_cold_caplow), and the
       noise figure at 1472 MHz at ss_hot (5.77 dB, Msw's 34 ohm in the input loop).
     - rows s21, s11, peak, k, nf and iip3 of both ft modes at every corner; the 2 GHz mode's
       locked rows
   * - 14
     - The off ft banks stay on d in the 2 GHz mode, through their off switches' drain
       capacitance, their bottom plates and their wiring, and would pull the high band's tank
       down.
     - serious
     - About 0.3 pF was budgeted for the off banks. On the extracted macro the retune gave back
       about 0.45 pF: Cfix went from 0.56 to 0.2 pF, and Rfix from 20 to about 400 ohm, so that
       the branch acts as about 0.1 pF at 2 GHz and still de-Qs the high band. Each bank's switch is sized so that omega C R stays near 0.03, as the low
       band's IM3 record requires (Mlft 86 and Mhft 70 fingers of 5 um).
     - rows iip3_lft and iip3_hft and the sp_hb rows (s21_tt_hb, s21_hb, s11_hb, peak_hb,
       k_hb) at every corner
   * - 15
     - The ft bands are 74 and 91 MHz wide, narrower than the MIM corners' shift of the tank
       (about 6 % either way), so a peak row inside the band could not hold.
     - serious
     - The peak rows peak_lft and peak_hft hold the S21 peak within 10 % of the centre
       (689.4 to 842.6 MHz and 1324.8 to 1619.2 MHz), and the S21 rows hold the gain across the
       band.
     - rows s21, s11, peak and k of both ft modes at every corner and at the four crossings
       (signoff/insband_crossings.toml)
   * - 16
     - Two-tone tones about 766 and 1472 MHz do not complete whole cycles in the 100 ns window,
       which rfmeas refuses.
     - moderate
     - The ft modes' tones sit on the 10 MHz grid: 760 and 780 MHz, and 1470 and 1490 MHz.
     - rows iip3_lft and iip3_hft at every corner
   * - 17
     - The fault bypass_inverted patched the lb_on wiring in the schematic top, which no bench
       reads once the extracted macro is simulated, so the faults check would report it
       uncaught.
     - serious
     - The fault patches layout/macro.py: the strap to the core's lb_on bus is drawn from
       ctrl's band pin instead of its lb_on output. Its build line redraws the macro in the
       faults check's copy.
     - faults check of signoff/insband.toml (spec:s21_tt_lb). On a copy, the patched macro
       also fails LVS, and sp_lb at tt reads -0.28 dB at 900 MHz against 15.71 dB
   * - 18
     - The macro's own configuration held only an area row, and the fallback for ctrl (a
       schematic beside the macro) could not work while ctrl sat inside the listed macro.
     - moderate
     - signoff/insband_macro.toml holds the macro's area beside the S21 peak rows of both
       bands around the extracted macro, at tt, ss_hot and ff_cold. The fallback was not
       needed: LVS compares ctrl's standard cells inside the macro. The flow's GDS first
       failed Magic DRC in two cells, which the flow now takes from the kit's library
       (doc/failures/platform-cell-gds.rst).
     - signoff/insband_macro.toml (DRC in Magic and KLayout, LVS, LEF, macro_area,
       macro_peak_lb, macro_peak_hb)
   * - 19
     - The rows held only at the nominal corners. Under 30 mismatch samples with CI's seeds the
       low band's least S21 reached 8.24 dB at ss_hot, and 9 of 30 samples fell below 8 dB at
       ff_hot_caphigh, because M1 and the buffer sink both mirrored a two-finger reference
       (sigma of supply power 1.46 mW at tt).
     - serious
     - xmref is eight fingers of 5 um at M1's current density, fed with 400 uA, and Cbank drops
       to 9.03 pF so that the hot corners' band edges balance (doc/failures/mismatch-yield.rst).
       Sigma of supply power at tt falls to 0.65 mW. The least low-band S21 under mismatch is
       9.15 dB at ss_hot and 8.60 dB at the hot crossings. The aim of 0.5 dB of nominal margin
       on S11 is not met at ff_cold_caplow (-6.05 dB low band, -6.18 dB high band), where the
       input's own Q sets the match over the MIM corners and neither change moves it.
     - rows s21_lb_mm_hot, s21_hb_mm_hot, s11_lb_mm_hot and s11_hb_mm_hot (30 samples at
       ss_hot in signoff/insband.toml, and at ff_hot_caphigh and ff_hot_caplow in
       signoff/insband_crossings.toml); power_mm; make yield for noise figure and IIP3
       (doc/yield.csv); make mismatch (doc/mismatch_table.rst)

Review of the device voltages and the CI time
---------------------------------------------

Finding 20 came from a run of every MOS's terminal voltages on the landed extracted macro, and 24
and 25 from the review of the plan's fix. Figures here are from signoff sim of the stress benches
on the extracted macro, one run of each mode at each corner and crossing, unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 20
     - An off bank switch had its bank node held at vdd, and its MIM couples the tank swing onto
       that node. With one tone of -10 dBm at ff_cold, the level of the blocker record, the off
       Mlft reached 3.07 V of VDS in the low band, and the off switches about 3.0 V in every
       mode, against the kit's 1.95 V model range.
     - serious
     - Each bank node sits on a divider of two res_high_po arms (about 117 and 111 kohm) from
       one feed net bkb, decoupled by 0.8 pF and tied to vdd in the macro, so an off node rides
       at 0.485 vdd. The largest terminal voltage at -10 dBm is now 2.029 V (low band, Mlft
       VDS), 2.000 V (high band, Mlft VDS), 2.026 V (low ft, Msw VGS) and 2.036 V (high ft,
       Mlft VDS) at ff_cold, and 2.073 and 2.089 V (low band and low ft, the off switch's VDS)
       at ff_cold_caplow. The swing on an off bank node at ff_cold_caplow is about 2.15 V peak
       to peak, wider than 2.1 V, so no DC level holds both the peak and a reverse-biased
       junction: at 0.485 vdd the junction's low point is up to 0.108 V forward at the cold
       corners (ml, high band, ss_cold), an aim listed in signoff/pending (failure notes "Off bank switches beyond the device range at -10 dBm" and "Off switch
       at ff_cold_caplow past 2.1 V").
     - rows stress_lb, stress_hb, stress_lft and stress_hft at every corner, and stress_lb and
       stress_lft at ff_cold_caplow (signoff/insband_crossings.toml); the fault bank_bias_vdd
       (spec:stress_lb); the datasheet's operating limits
   * - 24
     - At 1.98 V an on Msw, an on bank switch and ctrl's cells sit at or a little above the
       supply, so a stress limit at 1.98 V would hang on the solver's tolerance, and the fault
       would fail a row that fails without it.
     - moderate
     - The rows' limit is 2.1 V, the largest supply plus 0.12 V. The stress deck runs at reltol
       1e-4 with 10 ps steps and reads each crest through a parabola, which resolves 1 mV, and
       refuses a run whose last two 5 ns windows differ by more than 1 mV. The rows pass without
       the fault.
     - stress rows; faults check of signoff/insband.toml (bank_bias_vdd)
   * - 25
     - Cfix could not give back the off junctions' added capacitance in the 2 GHz tank: in series
       with Rfix near omega C R of 1 it adds only about 0.1 pF, and a smaller Cfix would raise
       the branch's loss and take the high band's IIP3 margin at ss_cold.
     - moderate
     - Cfix and Rfix stay. Ld went from 2.62 to 2.57 nH with Cbank 9.17 pF, Clft 5.75 pF and
       Chft 2.02 pF, half of the full retune, because the whole of it took 0.35 dB of the low
       band's least S21 at the hot corners, which its mismatch rows need (failure note "Off
       bank switches beyond the device range at -10 dBm"). The high band's IIP3 at ss_cold reads
       -10.88 dBm in the last CI run, against -10.91 dBm before the change.
     - sp_hb and ip3_hb rows at every corner and crossing; the 30-sample rows

Checks added with the later parts
---------------------------------

These rows are not review findings. They cover cases that the plan left to the parts built after
the core, in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - A band toggle kicks B and G through the switches' charge, and the gate bias recovers
       through Rg and Cdc in microseconds, so the gain could stay wrong long after the band pin
       moves.
     - moderate
     - None needed. The toggle into the high band dips G by 2.6 mV at tt and does not excite
       the slow Rg and Cdc mode. The low band settles with the switch gates' RC and the high
       band with the bank node's bias resistor. The datasheet gives 200 ns as the band switch
       time.
     - mode bench at every corner: rows mode_s21_lb and mode_s21_hb (S21 change from 200 ns to
       settled, worst 0.32 dB into the high band at ss_hot) and mode_settle_lb and
       mode_settle_hb (worst 116 ns at ff_cold)
   * - 2
     - In the high band, a low-band blocker swings A and B below ground and could turn the off
       bypass switch on, or forward-bias its junctions, so a blocker record through the model
       would rest on a switch that conducts.
     - moderate
     - None needed at the record's largest level. Under a -10 dBm blocker at 900 MHz the
       switch's largest gate-source voltage is 0.157 V against a threshold of at least 0.579 V
       at ss_hot, the lowest-threshold corner, and A swings by 0.237 V about ground, well short
       of forward bias on the junctions.
     - make msw-blocker (schematic core at ss_hot, margin 0.42 V)
   * - 3
     - Documents claimed 7 to 9 us power-up in every mode and ignored vdd's impedance.
     - moderate
     - README and datasheet give the longer high-band power-up and require decoupling.
     - none: no bench starts in the high band or feeds vdd through inductance
