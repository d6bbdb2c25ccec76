The yield record refused the two-tone command's samples
========================================================

``make yield`` on commit 3870f79 ran all 120 samples (noise figure at ss_hot, both two-tone benches
at ss_cold), then stopped with "ip3_lb/ss_cold_sample_1/run.sp sets no single seed" and wrote no
record.

Cause
-----

scripts/samples.py read every sample's seed from run.sp and its figures from post.log, which is what
signoff sim leaves for a deck bench. Since the two-tone benches became a command (python3 -m ip3,
running the two levels side by side), their run folders hold no run.sp and no post.log: the
command prints its figures to command.log, and its decks include the header.spice that signoff
writes, which sets the seed.

Fix
---

samples.run_files picks post.log and run.sp for a deck bench and command.log and header.spice for a
command bench, and a missing file or a seed set other than once still stops the record. Tests in
tests/test_yield.py cover both kinds. The record was then written from the same runs with
``scripts/yield.py --no-sim``, without simulating again.
