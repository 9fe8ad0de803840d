* loop_ac: proportional path from the PD output to VCTRL, small signal, tone absent
.include ../cells/ilfq_pd.spice
.include ../cells/ilfq_bias.spice
.include ../cells/ilfq_lpf.spice
.include ../cells/ilfq_ota.spice

vdd vdd 0 {vdd}
ibias vdd ibias 100u

* tone source idle, tank nodes held at VDD
rsrc inj 0 50
voutp outp 0 {vdd}
voutn outn 0 {vdd}

xbias vdd 0 ibias ivco iinj ipd iota vbb ilfq_bias
vivco ivco 0 0.3
viinj iinj 0 0.6
xpd vdd 0 inj outp outn vdp vdn ipd vbb vdd 0 0 0 0 ilfq_pd
xlpf vdp vdn fp fn 0 ilfq_lpf
xota vdd 0 fp fn vctrl vtest iota ilfq_ota

* varactor stand-in on VCTRL, and the tester's probe on VTEST
xcvar vctrl 0 cap_cmim w=21.5u l=21.5u
cprobe vtest 0 1p
rprobe vtest 0 1meg

* the replica's average current at tt from the PD bench, absent here with the tone off
.param iavg=205u
idcp vdp 0 {iavg/2}
idcn vdn 0 {iavg/2}

* differential drive: 1 A into VDP and out of VDN, so VDP - VDN is the PD load impedance
iac vdn vdp dc 0 ac 1

.options method=gear reltol=1e-4
.control
op
print v(vdp) v(vdn) v(vctrl) v(xota.tail)
ac dec 50 1e6 3e10
set wr_singlescale
set wr_vecnames
let vd = v(vdp) - v(vdn)
let vf = v(fp) - v(fn)
let vdre = real(vd)
let vdim = imag(vd)
let vfre = real(vf)
let vfim = imag(vf)
let vcre = real(v(vctrl))
let vcim = imag(v(vctrl))
wrdata loop_ac.txt vdre vdim vfre vfim vcre vcim
.endc
.end
