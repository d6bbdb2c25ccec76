verilog-a model, band centres and edges
.include corner.spice

.control
pre_osdi insband.osdi
.endc
.include insband.mod

.param bandv = 0

ndut rfin rfout band vdd 0 insband_fit
vdd vdd 0 {vdd}
vband band_drive 0 {bandv * vdd}
rband band_drive band 1k

vport1 p1 0 dc 0 ac 1
rport1 p1 s1 50
vsense1 s1 rfin 0
cpad1 rfin 0 150f
cpad2 rfout 0 150f
vsense2 s2 rfout 0
rport2 s2 p2 50
vport2 p2 0 dc 0 ac 0

.control
set num_threads=1
save v(rfin) v(rfout) i(vsense1) i(vsense2)
ac lin 3 800meg 1000meg
write model_sp_b0_port1.raw v(rfin) v(rfout) i(vsense1) i(vsense2)
alter vport1 ac = 0
alter vport2 ac = 1
ac lin 3 800meg 1000meg
write model_sp_b0_port2.raw v(rfin) v(rfout) i(vsense1) i(vsense2)

alterparam bandv = 1
reset
save v(rfin) v(rfout) i(vsense1) i(vsense2)
alter vport1 ac = 1
alter vport2 ac = 0
ac lin 3 1800meg 2200meg
write model_sp_b1_port1.raw v(rfin) v(rfout) i(vsense1) i(vsense2)
alter vport1 ac = 0
alter vport2 ac = 1
ac lin 3 1800meg 2200meg
write model_sp_b1_port2.raw v(rfin) v(rfout) i(vsense1) i(vsense2)
.endc
.end
