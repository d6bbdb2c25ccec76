.include idcs.sp
.include gatecap.sp
.include tank.sp

.subckt insband_core lg s d g msw_on bk_on lft_on hft_on bkb vdd vss
xidcs g s d vdd vss idcs
xgatecap lg g msw_on vss gatecap
xtank d vdd bkb bk_on lft_on hft_on vss tank
.ends insband_core
