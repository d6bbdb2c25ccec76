Model's third-order term from a two-tone run of the input stage
===============================================================

The first fit took the input stage's third-order term from a two-tone run of the input network
with M1 on the extracted core, with the drain into an AC short. Each transient took about 56 s at
tt, and the IM3 slopes came out at 2.4 to 2.6, outside the 3 ± 0.3 that rfmeas accepts, so the
intercepts (about +1 dBm in the low band and +6 dBm in the high band) could not be used.

Cause
-----

Not found. The slopes show that the two levels were not both in the cubic region, and at about
a minute a transient the run was too slow to search for better levels in every corner's model
bench.

Fix
---

gm's compression now comes from a DC sweep of a gate offset on the same input network, and the
output stage's from a two-tone run of the buffer alone, which is short. The model therefore
leaves out the distortion of the cascode and of Mbk, and its IIP3 lies between 1.6 dB above and
2.5 dB below the ip3 benches (datasheet, Verilog-A model).

A second miss came with fault fit_gm. The model's own two-tone run used fixed levels, so the
wrongly fitted model compressed at them, rfmeas refused the slopes, and the bench exited with an
error, which would have counted as a crash instead of a caught fault. The model's two-tone
levels are now set 35 and 25 dB below the model's own estimated intercept.
