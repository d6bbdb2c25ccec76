Power-up test reported unknowns on known outputs
================================================

The first power-up test of the band logic checked every output at once with $isunknown on a
concatenation of them, and reported unknowns at every sample although each output was 0 or 1.

Cause
-----

Icarus Verilog 13.0 returns 1 from $isunknown on a concatenation even when every bit is known.
On a single vector it is correct.

Fix
---

The power-up test checks each output with its own $isunknown.
