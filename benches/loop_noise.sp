* loop_noise: noise at the OTA input from the PD loads, the filter and the OTA
.include ../cells/ilfq_lpf.spice
.include ../cells/ilfq_ota.spice

.param iavg=205u

vdd vdd 0 {vdd}

* the PD's loads as in ilfq_pd, with its average current drawn by noiseless sinks
xrc vdd vr 0 rppd w=1u l=2.06u
xcr2 vr 0 cap_cmim w=30u l=30u
vin vr vrp dc 0 ac 1
xrdp vrp vdp 0 rppd w=4u l=36.9u
xrdn vr vdn 0 rppd w=4u l=36.9u
idcp vdp 0 {iavg/2}
idcn vdn 0 {iavg/2}

iota vdd iota 100u
xlpf vdp vdn fp fn 0 ilfq_lpf
xota vdd 0 fp fn vctrl vtest iota ilfq_ota
xcvar vctrl 0 cap_cmim w=21.5u l=21.5u
cprobe vtest 0 1p
rprobe vtest 0 1meg

* a lone load resistor, to check that rppd makes thermal noise
itest 0 rt dc 0 ac 1
xrtest rt 0 0 rppd w=1u l=9.07u

.control
set wr_singlescale
set wr_vecnames
op
print v(vdp) v(vdn) v(vctrl)
noise v(vctrl) vin dec 10 1e5 1e7
setplot noise1
wrdata loop_noise.txt inoise_spectrum onoise_spectrum
noise v(rt) itest dec 10 1e5 1e7
setplot noise3
wrdata rppd_noise.txt onoise_spectrum
ac lin 1 1e6 1e6
let rtest = real(v(rt))
print rtest
.endc
.end
