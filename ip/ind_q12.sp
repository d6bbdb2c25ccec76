.subckt ind_q12 a b l=10n
* q of 12 at both band centres, from series and parallel loss
.param w1 = {2*3.14159265*0.9e9}
.param w2 = {2*3.14159265*2.0e9}
lser a m {l}
rser m b {l*w1*w2/(12*(w1+w2))}
rpar a b {12*l*(w1+w2)}
.ends ind_q12
