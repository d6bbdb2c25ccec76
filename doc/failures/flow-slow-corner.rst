Band logic timed at the wrong slow corner
=========================================

The flow first took sky130_fd_sc_hd at ss, 1.60 V and 100 C as its slow corner. A timing run
with ss at -40 C gave 14.70 ns of setup slack on band to lb_on against 16.09 ns at 100 C, so the
hot library was not the slowest for this path.

Cause
-----

The corner was picked by habit. At 1.60 V the hd cells on this path (a small input buffer, an
inverter and a large output buffer into 1.79 pF) are slower cold than hot.

Fix
---

SLOW_LIB_FILES is the library at ss, 1.60 V and -40 C. The fast corner is ff, 1.95 V and -40 C.
