* model_ota_offset: one mismatch sample of the OTA's input offset, output held at mid-rail
.include ../cells/ilfq_ota.spice

.param vcm=0.83

vdd vdd 0 {vdd}
vcm cm 0 {vcm}
vdiff inp cm dc 0
einn inn cm inp cm -1
iota vdd iota 100u
xota vdd 0 inp inn hold vtest iota ilfq_ota
vhold hold 0 {vdd/2}

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
dc vdiff -0.02 0.02 0.1m
let iout = -i(vhold)
wrdata ota_offset.txt iout
.endc
.end
