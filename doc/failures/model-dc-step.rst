M1's compression voltage moved with the DC sweep's step
=======================================================

To shorten the model_full bench, M1's DC transfer was run with coarser steps of the reference
current. On the extracted macro at tt, the 8 uA sweep gave vgm = 0.943 V, and the same sweep
thinned to 16, 24, 32 and 40 uA steps gave 0.986, 0.877, 1.033 and 0.793 V, so no coarser step
could be taken as it stood.

Cause
-----

The fit puts the drain current onto even gate offsets before it takes the cubic term. It did so
by straight lines between the sweep's points, which add a piecewise error of their own, and the
cubic term is small enough that this error moves it by several percent. At 8 uA steps it was
already about 0.6 % of vgm.

Fix
---

A cubic spline now carries the sweep onto the even offsets. With it the 8 to 40 uA steps give
vgm = 0.949 V at tt, the same to 0.02 %, and the DC run takes 40 steps of 40 uA. The bench
checks document gives the figures at tt, ss_hot and ss_cold.
