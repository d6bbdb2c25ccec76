Smaller bank left the d pin open
================================

The first trial of the low-band retune drew Cbank at 9.0 pF instead of 9.43 pF, and S21 of the
whole amplifier fell to -37 dB at every corner (signoff sim of sp_lb on a scratch copy of the
extracted macro). The same copy with the committed Cbank read 15.7 dB at tt.

Cause
-----

layout/macro.py drew the d pin as a met4 strap from y = 142 um to the macro's top edge, and it
reached the tank only because Cbank's top plate ended at 142.56 um. The layout scripts read each
MIM's size from the schematics, so a smaller bank moved its plate's top edge below the strap, and
Ld no longer reached the drain.

Fix
---

The strap's lower edge now follows the bank: layout/core.py names the bank's lower edge CBANK_Y,
and layout/macro.py starts the d strap 1 um inside the top of Cbank's capm, read from ip/tank.sp
as the tank itself does. LVS of signoff/insband_macro.toml matches with the 9.03 pF bank.
