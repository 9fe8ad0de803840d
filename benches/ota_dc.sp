* ota_dc: OTA transfer, transconductance, output range and the capacitance at its ports
.include ../cells/ilfq_ota.spice

.param vcm=0.83

vdd vdd 0 {vdd}

* open loop, VTEST on the tester's probe
vcm cm 0 {vcm}
vdiff inp cm dc 0 ac 1
einn inn cm inp cm -1
iota1 vdd iota 100u
xota vdd 0 inp inn vctrl vtest iota ilfq_ota
cprobe vtest 0 1p
rprobe vtest 0 1meg

* output held at mid-rail, for the transconductance
einp2 inp2 cm inp cm 1
einn2 inn2 cm inp cm -1
iota2 vdd iota2 100u
xgm vdd 0 inp2 inn2 hold vtest2 iota2 ilfq_ota
vhold hold 0 {vdd/2}

* inputs at rest and output driven, for the capacitance on VCTRL
iota3 vdd iota3 100u
xout vdd 0 cm cm drive vtest3 iota3 ilfq_ota
vdrive drive 0 dc {vdd/2} ac 1

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
op
let supply = i(vdd)
print v(vctrl) v(xota.tail) v(xota.x) supply
dc vdiff -0.1 0.1 0.25m
let iout = -i(vhold)
wrdata ota_dc.txt v(vctrl) iout
ac dec 1 1e6 1e9
let yin = -i(vdiff)
let yout = -i(vdrive)
let yinre = real(yin)
let yinim = imag(yin)
let youtre = real(yout)
let youtim = imag(yout)
wrdata ota_ac.txt yinre yinim youtre youtim
.endc
.end
