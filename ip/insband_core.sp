.include idcs.sp
.include gatecap.sp
.include tank.sp

.subckt insband_core lg s d g lb_on vdd vss
xidcs g s d vdd vss idcs
xgatecap lg g lb_on vss gatecap
xtank d vdd lb_on vss tank
.ends insband_core
