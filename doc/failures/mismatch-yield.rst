Low band lost 8 dB under mismatch at the hot corners
====================================================

The drawn macro met every row at the nominal corners and under 12 mismatch samples at tt, but 30
samples at the hot corners broke the low band's S21. With CI's seeds (make mismatch on the extracted
macro at commit f253f4e), the least S21 over 800 to 1000 MHz spread from 8.24 to 9.25 dB at ss_hot
(mean 8.73, sigma 0.29 dB), and 9 of 30 samples fell below 8 dB at the crossing ff_hot_caphigh (7.80
dB at worst, mean 8.11 dB). Supply power at tt spread with a sigma of 1.46 mW, and each sample's
least S21 at ss_hot rose in a straight line with its power at tt.

Cause
-----

Two faults added up. The reference xmref was two fingers of 5 um (1.5 um2 of gate), and M1 (110
times xmref) and the buffer sink (37 times) both copied its threshold mismatch, so one small device
set the gain of every sample. The low band's tank also peaked at 904 MHz at tt, close to the band
centre, while the input network tilts the gain down by about 2 dB across the band. With high MIM
capacitance the tank moves down by about 5 %, so at 125 C the 1000 MHz edge had only 0.09 dB
(ff_hot_caphigh) and 0.69 dB (ss_hot) of nominal margin, while the 800 MHz edge with low MIM had
more than 1.1 dB.

Fix
---

xmref is now eight fingers of 5 um (6 um2, four times the area) at M1's current density, fed with
400 uA, between shorted dummies, so M1 is 27.5 times xmref and the sink 9.25 times. xrref drops to
11.7 ohm to keep the degeneration ratio. Over the same 30 samples at tt (signoff sim of power with
CI's seeds) the sigma of supply power falls from 1.45 to 0.60 mW, and power at tt rises from 28.8
to 29.35 mW for the reference's extra 0.3 mA. The final signoff run, after a later redraw of the
buffer, gives a sigma of 0.65 mW over a different set of draws.

Cbank drops from 9.43 to 9.03 pF, which puts the low band's peak at 921 MHz at tt. At 125 C the high
MIM corner then loses as much at 1000 MHz as the low MIM corner loses at 800 MHz: the nominal least
S21 is 8.81 dB at ff_hot_caphigh, 8.82 dB at ff_hot_caplow, 8.98 dB at ss_hot_caplow and 9.46 dB at
ss_hot (signoff sim of sp_lb on the extracted macro). The low band's S11 at 800 MHz pays 0.05 dB at
ff_cold_caplow (-6.10 to -6.05 dB) and 0.15 dB at ff_cold (-6.94 to -6.79 dB), because the tank
reaches the input through M1's gate-drain capacitance.

With both changes (signoff run of signoff/insband.toml and signoff/insband_crossings.toml with
CI's seeds, extracted macro), the least S21 of the low band over 30 samples is 9.15 dB at ss_hot
(mean 9.44, sigma 0.13 dB), 8.60 dB at ff_hot_caphigh and 8.60 dB at ff_hot_caplow (sigma 0.08 and
0.09 dB). The rows s21_lb_mm_hot, s21_hb_mm_hot, s11_lb_mm_hot and s11_hb_mm_hot in
signoff/insband.toml and signoff/insband_crossings.toml keep them.
