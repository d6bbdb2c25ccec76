verilog-a model, noise figure at the centres and edges of each mode
.include corner.spice

.control
pre_osdi insband.osdi
.endc
.include insband.mod

.param bandv = 0
.param ftv = 0

ndut rfin rfout band ft vdd 0 insband_fit
vdd vdd 0 {vdd}
vband band_drive 0 {bandv * vdd}
rband band_drive band 1k
vft ft_drive 0 {ftv * vdd}
rft ft_drive ft 1k

vport1 p1 0 dc 0 ac 1
rport1 p1 rfin 50
cpad1 rfin 0 150f
cpad2 rfout 0 150f
rport2 rfout 0 50

.control
set num_threads=1
noise v(rfout) vport1 lin 3 800meg 1000meg 1
setplot previous
write model_nf_lb.raw all
alterparam bandv = 1
reset
noise v(rfout) vport1 lin 3 1800meg 2200meg 1
setplot previous
write model_nf_hb.raw all

alterparam bandv = 0
alterparam ftv = 1
reset
noise v(rfout) vport1 lin 3 729meg 803meg 1
setplot previous
write model_nf_lft.raw all
alterparam bandv = 1
reset
noise v(rfout) vport1 lin 3 1427meg 1517meg 1
setplot previous
write model_nf_hft.raw all
.endc
.end
