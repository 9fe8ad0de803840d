* pd_trim: PD output offset against the trim code, with the tank beating against the tone, so the PD's mean over whole beats is its offset
.include ../cells/ilfq_pd.spice
.include ../cells/ilfq_bias.spice
.include ../cells/ilfq_lpf.spice
.include ../cells/ilfq_ota.spice

.param finj=2.75e9
.param amp=0.22
.param ocode=16
.param tstop={3n+8/finj}

vdd vdd 0 {vdd}
ibias vdd ibias 100u

* tone, 0 dBm available from 50 ohm
vtone src 0 sin(0 0.6325 {finj})
rsrc src inj 50

* the tank one output period in 16 faster than four times the tone, a beat every 4 tone periods
voutp outp 0 sin({vdd} {amp} {4*finj*17/16})
voutn outn 0 sin({vdd} {-amp} {4*finj*17/16})

* trim code through 1 kohm per pin
vo4 e4 0 {vdd*(floor(ocode/16)-2*floor(ocode/32))}
vo3 e3 0 {vdd*(floor(ocode/8)-2*floor(ocode/16))}
vo2 e2 0 {vdd*(floor(ocode/4)-2*floor(ocode/8))}
vo1 e1 0 {vdd*(floor(ocode/2)-2*floor(ocode/4))}
vo0 e0 0 {vdd*(ocode-2*floor(ocode/2))}
ro4 e4 o4 1k
ro3 e3 o3 1k
ro2 e2 o2 1k
ro1 e1 o1 1k
ro0 e0 o0 1k

xbias vdd 0 ibias ivco iinj ipd iota vbb ilfq_bias
vivco ivco 0 0.3
viinj iinj 0 0.6
xpd vdd 0 inj outp outn vdp vdn ipd vbb o4 o3 o2 o1 o0 ilfq_pd

* filter and OTA as in the macro
xlpf vdp vdn fp fn 0 ilfq_lpf
xota vdd 0 fn fp vctrl vtest iota ilfq_ota
xcvar vctrl 0 cap_cmim w=21.5u l=21.5u

.options method=gear reltol=1e-4
.tran 2p {tstop} 0 4p
.control
* first the steering alone, at the operating point with the tone off
op
let dc_vd = v(vdn) - v(vdp)
print dc_vd
save vdp vdn
run
set wr_singlescale
set wr_vecnames
let vd = v(vdn) - v(vdp)
wrdata pd_trim.txt vd
.endc
.end
