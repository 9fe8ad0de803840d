* inj_drive: injector into a driven tank, its injected current, VCE and supply current
.include ../cells/ilfq_inj.spice
.include ../cells/ilfq_pd.spice
.include ../cells/ilfq_bias.spice
.include ../cells/ilfq_lpf.spice

.param finj=2.75e9
.param theta=0
.param amp=0.185
.param tone=0.6325
.param cycles=24

* separate supply for the injector, so its own current can be read
vdd vdd 0 {vdd}
vddi vddi 0 {vdd}
ibias vdd ibias 100u

* tone, 0 dBm available from 50 ohm, or idle
vtone src 0 sin(0 {tone} {finj})
rsrc src inj 50

* the tank, driven at 4 finj: V(OUTP) = VDD + amp cos(4 w t + theta)
voutp outp 0 sin({vdd} {amp} {4*finj} 0 0 {90+theta})
voutn outn 0 sin({vdd} {-amp} {4*finj} 0 0 {90+theta})

xbias vdd 0 ibias ivco iinj ipd iota vbb ilfq_bias
vivco ivco 0 0.3
viota iota 0 0.6

* injector, with an ammeter in its OUTP branch
xinj vddi 0 inj oi outn iinj vbb ilfq_inj
vmi outp oi 0

* PD and LPF as the tone's and VBB's other load
xpd vdd 0 inj outp outn vdp vdn ipd vbb vdd 0 0 0 0 ilfq_pd
xlpf vdp vdn vip vin 0 ilfq_lpf

.options method=gear reltol=1e-4
.tran 1p {cycles/finj} 0 2p
.control
save i(vmi) i(vddi) xinj.col xinj.e1 xinj.b outp @q.xinj.xq1.qnpn13g2[ic] vbb
run
set wr_singlescale
set wr_vecnames
let iport = i(vmi)
let isupply = -i(vddi)
let ic = @q.xinj.xq1.qnpn13g2[ic]
let vce = v(xinj.col)-v(xinj.e1)
wrdata inj_drive.txt iport isupply ic vce v(outp) v(xinj.b) v(xinj.e1) v(vbb)
.endc
.end
