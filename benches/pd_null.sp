* pd_null: PD output and injector phase against a driven output phase, 11 GHz
.include ../cells/ilfq_inj.spice
.include ../cells/ilfq_pd.spice
.include ../cells/ilfq_bias.spice
.include ../cells/ilfq_lpf.spice

.param finj=2.75e9
.param theta=0
.param amp=0.22

vdd vdd 0 {vdd}
ibias vdd ibias 100u

* tone, 0 dBm available from 50 ohm
vtone src 0 sin(0 0.6325 {finj})
rsrc src inj 50

* the tank, driven at 4 finj and phase theta (degrees of output phase)
voutp outp 0 sin({vdd} {amp} {4*finj} 0 0 {90+theta})
voutn outn 0 sin({vdd} {-amp} {4*finj} 0 0 {90+theta})

xbias vdd 0 ibias ivco iinj ipd iota vbb ilfq_bias
vivco ivco 0 0.3
viota iota 0 0.6
xinj vdd 0 inj outp outn iinj vbb ilfq_inj
xpd vdd 0 inj outp outn vdp vdn ipd vbb vdd 0 0 0 0 ilfq_pd

* LPF load, as in the macro
xlpf vdp vdn vip vin 0 ilfq_lpf

.options method=gear reltol=1e-4
.tran 1p 20n 0 2p
.control
save vdp vdn outp @q.xinj.xq1.qnpn13g2[ic] @q.xpd.xqr.qnpn13g2[ic]
run
set wr_singlescale
set wr_vecnames
let ic = @q.xinj.xq1.qnpn13g2[ic]
let icr = @q.xpd.xqr.qnpn13g2[ic]
wrdata pd_null.txt v(vdp) v(vdn) ic v(outp) icr
.endc
.end
