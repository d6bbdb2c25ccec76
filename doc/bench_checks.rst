Bench checks
============

Each change below shortened a bench that a row reads. None drops or eases a row, corner,
crossing, sample count or tolerance, and none moves a tone plan, step or window of a two-tone
deck. Each was checked against the landed bench at the same corner, with signoff sim on the
extracted macro with the bank dividers at vdd/2, before they moved to 0.485 vdd (scratch
configurations and run folders under build/check, which is not committed). The times are wall times of single-thread ngspice
runs beside up to nine other runs on the 8 cores, so they compare within a line only.

Band-only S-parameter decks for the 30-sample rows
--------------------------------------------------

The rows s21_lb_mm_hot, s21_hb_mm_hot, s11_lb_mm_hot and s11_hb_mm_hot read sp_lb_band and
sp_hb_band: the in-band sweep of sp_lb and sp_hb (201 points, both ports driven), without the
decade sweep and the peak search that only k and the peak rows read. signoff sim of sp_lb, sp_hb
(12 samples of their own rows) and of sp_lb_band, sp_hb_band (30 samples) at ss_hot, with the
same seeds:

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest difference over samples 1 to 12
     - Wall time a run, whole deck
     - Wall time a run, band only
   * - low band, S21 least and S11 greatest
     - 0.00000 dB (equal to the 6 digits printed)
     - 9.4 s
     - 5.9 s
   * - high band, S21 least and S11 greatest
     - 0.00000 dB (equal to the 6 digits printed)
     - 12.6 s
     - 4.1 s

Two-tone levels side by side
----------------------------

python3 -m ip3 runs the two levels of a two-tone deck as two ngspice processes and measures them
with rfmeas ip3 as the landed post step did. The tones, levels, time step, tolerances and window
are those of the landed deck. ip3_lb at tt, landed deck (one ngspice, both levels in turn) under a
scratch configuration, against today's bench: IIP3 -7.6079 dBm and IM3 slope 2.9887 from both, a
difference under 0.0001 dB. ip3_hb, ip3_lft and ip3_hft were not compared; they use the same
command and the same change to their decks.

Short model bench
-----------------

The model bench fits only the small-signal parameters from the AC block runs, with placeholders
for the compression voltages and the noise sources, which do not enter a small-signal S21. At tt
its run took 27 s after extraction, and model_full, which fits every parameter with M1's DC
transfer, the noise runs and the buffer's two tones, took 270 s. The model's S21 sweeps in the
four modes, read from both runs' model_sp raw files, agree to 1e-14 dB at every point, so the rows'
figure is the one that the whole fit gives:

.. list-table::
   :header-rows: 1

   * - Mode at tt
     - Model S21 at the centre, model and model_full
     - Whole amplifier on transistors
     - s21_err (row figure)
   * - low band, 900 MHz
     - 15.742 dB
     - 15.738 dB
     - 0.0047 dB
   * - high band, 2000 MHz
     - 15.938 dB
     - 15.926 dB
     - 0.0117 dB
   * - low ft, 766 MHz
     - 16.368 dB
     - 16.360 dB
     - 0.0078 dB
   * - high ft, 1472 MHz
     - 15.733 dB
     - 15.725 dB
     - 0.0082 dB

M1's DC transfer in 40 uA steps
-------------------------------

model_full takes M1's compression voltage vgm from a DC sweep of the reference current. The sweep
now steps 40 uA instead of 8 uA, and a cubic spline instead of straight lines carries it onto even
gate offsets (failure note "M1's compression voltage moved with the DC sweep's step"). vgm in
volts from the same model run folder, with the landed fit (straight lines) and today's (spline):

.. list-table::
   :header-rows: 1

   * - Corner
     - 8 uA, straight lines (landed)
     - 8 uA, spline
     - 40 uA, straight lines
     - 40 uA, spline (today)
   * - tt
     - 0.9432
     - 0.9491
     - 0.7930
     - 0.9490 (+0.62 %)
   * - ss_hot
     - none: the transfer expands, and the fit leaves gm linear
     - none
     - none
     - none, as landed
   * - ss_cold
     - 0.4127
     - 0.4105
     - 0.3993
     - 0.4105 (-0.53 %)

The runs were scratch copies of benches/model/input_dc.sp with the step edited, in the folders of
signoff sim of the model bench at each corner, on the extracted macro with the bank dividers at
vdd/2 (the commit before the dividers moved to 0.485 vdd). vgm enters only the model_full bench's
IIP3 and the blocker record; no row reads it.
