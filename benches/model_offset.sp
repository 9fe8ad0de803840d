* model_offset: one mismatch sample of the PD's offset at VDN - VDP
.include ../cells/ilfq_pd.spice
.include ../cells/ilfq_bias.spice
.include ../cells/ilfq_lpf.spice
.include ../cells/ilfq_ota.spice

.param finj=2.75e9
.param amp=0.22

vdd vdd 0 {vdd}
ibias vdd ibias 100u

* tone, 0 dBm available from 50 ohm
vtone src 0 sin(0 0.6325 {finj})
rsrc src inj 50

* the tank one output period in 16 faster than four times the tone, a beat every 4 tone periods, so
* the PD's mean over whole beats is its offset
voutp outp 0 sin({vdd} {amp} {4*finj*17/16})
voutn outn 0 sin({vdd} {-amp} {4*finj*17/16})

xbias vdd 0 ibias ivco iinj ipd iota vbb ilfq_bias
vivco ivco 0 0.3
viinj iinj 0 0.6
xpd vdd 0 inj outp outn vdp vdn ipd vbb vdd 0 0 0 0 ilfq_pd
xlpf vdp vdn fp fn 0 ilfq_lpf
xota vdd 0 fn fp vctrl vtest iota ilfq_ota
xcvar vctrl 0 cap_cmim w=21.5u l=21.5u

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save vdp vdn
* From 3 ns on, and with 4 ps steps, the offsets of eight samples read within 0.1 mV of those of a
* 10 ns start at 2 ps, a tenth of their spread
tran 2p 4.7n 0 4p
let vd = v(vdn) - v(vdp)
wrdata pd_offset.txt vd
.endc
.end
