verilog-a model, noise figure at the band centres and edges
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
rport1 p1 rfin 50
cpad1 rfin 0 150f
cpad2 rfout 0 150f
rport2 rfout 0 50

.control
set num_threads=1
noise v(rfout) vport1 lin 3 800meg 1000meg 1
setplot previous
write model_nf_b0.raw all
alterparam bandv = 1
reset
noise v(rfout) vport1 lin 3 1800meg 2200meg 1
setplot previous
write model_nf_b1.raw all
.endc
.end
