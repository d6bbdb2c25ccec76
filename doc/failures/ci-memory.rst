CI ran the machine out of memory
================================

The first .ci/run on a clean clone after the two-tone and model commands began running their
decks as two ngspice each ended in SIGNOFF FAIL for signoff/insband_crossings.toml: the kernel
stopped nine ngspice runs for want of memory, and one of them was ip3_hb's lower level at
ff_cold_caplow, so that run gave no IIP3. The other configurations passed or stayed open as
before, and the run took 1583 s.

Cause
-----

Every ngspice run holds about 0.75 GiB once the kit's models are read, whatever the deck. The
four configurations ran side by side with signoff's default of one job a core, so the two that
simulate could start 16 jobs, and the two-tone and model jobs start two ngspice each. The kernel
log listed 32 ngspice at the first kill, about 24 GiB, the whole of the machine's memory.

Fix
---

.ci/run gives each configuration a count of jobs: 5 for signoff/insband.toml and 3 for
signoff/insband_crossings.toml, whose runs are the long ones, and one each for the core and the
macro, whose checks are layout checks with a few short benches. At most 18 ngspice then run at
once, about 14 GiB. The cores stay as busy as before, since up to 16 simulating processes share 8
cores, and the split follows the two configurations' shares of simulated time in the failed run
(about 60 and 40 %).
