* loop_offset: PD and OTA offset under mismatch; the tank beats against the tone, so the PD's mean over a beat is its offset
.include ../cells/ilfq_pd.spice
.include ../cells/ilfq_bias.spice
.include ../cells/ilfq_lpf.spice
.include ../cells/ilfq_ota.spice

.param finj=2.75e9
.param amp=0.22
.param vcm=0.83

vdd vdd 0 {vdd}
ibias vdd ibias 100u

* tone, 0 dBm available from 50 ohm
vtone src 0 sin(0 0.6325 {finj})
rsrc src inj 50

* the tank, one output period in 32 faster than four times the tone: a beat every 8 tone periods
voutp outp 0 sin({vdd} {amp} {4*finj*33/32})
voutn outn 0 sin({vdd} {-amp} {4*finj*33/32})

xbias vdd 0 ibias ivco iinj ipd iota vbb ilfq_bias
vivco ivco 0 0.3
viinj iinj 0 0.6
xpd vdd 0 inj outp outn vdp vdn ipd vbb vdd 0 0 0 0 ilfq_pd
xlpf vdp vdn fp fn 0 ilfq_lpf
xota vdd 0 fp fn vctrl vtest iota ilfq_ota
xcvar vctrl 0 cap_cmim w=21.5u l=21.5u

* second OTA of the same size, output held at mid-rail, for its input offset
vcm cm 0 {vcm}
vdiff inp cm dc 0
einn inn cm inp cm -1
iota2 vdd iota2 100u
xos vdd 0 inp inn hold vtest2 iota2 ilfq_ota
vhold hold 0 {vdd/2}

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
dc vdiff -0.02 0.02 0.1m
let iout = -i(vhold)
wrdata ota_offset.txt iout
save vdp vdn
tran 1p 16n 0 2p
let vd = v(vdn) - v(vdp)
wrdata pd_offset.txt vd
.endc
.end
