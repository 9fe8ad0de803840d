* model_pd: PD characteristic, PD kick and the injected current against a driven output phase
.include ../cells/ilfq_inj.spice
.include ../cells/ilfq_pd.spice
.include ../cells/ilfq_bias.spice
.include ../cells/ilfq_lpf.spice
.include ../cells/ilfq_ota.spice

.param finj=2.75e9
.param theta=0
.param amp=0.22
.param tone=0.6325
.param tstop=5.727n

vdd vdd 0 {vdd}
ibias vdd ibias 100u

* tone, 0 dBm available from 50 ohm, or idle
vtone src 0 sin(0 {tone} {finj})
rsrc src inj 50

* the tank, driven at 4 finj: V(OUTP) = VDD + amp cos(4 w t + theta). A step at t = 0 takes out the
* swing's value there, so the operating point has both nodes at VDD. Otherwise the PD's gate coupling
* caps start charged to +-amp cos(theta) and bleed it off through the 11 kohm gate resistors in 3.5 ns
voutp outp sp sin(0 {amp} {4*finj} 0 0 {90+theta})
voutn outn sn sin(0 {-amp} {4*finj} 0 0 {90+theta})
vstp sp 0 pulse({vdd-amp*cos(theta*3.14159265358979/180)} {vdd} 0 1p 1p 1)
vstn sn 0 pulse({vdd+amp*cos(theta*3.14159265358979/180)} {vdd} 0 1p 1p 1)

xbias vdd 0 ibias ivco iinj ipd iota vbb ilfq_bias
vivco ivco 0 0.3

* injector, with an ammeter in its OUTP branch
xinj vdd 0 inj oi outn iinj vbb ilfq_inj
vmi outp oi 0

* PD, with ammeters on its tank pins
xpd vdd 0 inj pp pn vdp vdn ipd vbb vdd 0 0 0 0 ilfq_pd
vmp outp pp 0
vmn outn pn 0

* filter and OTA as in the macro, because the OTA's input capacitance sets the PD output pole
xlpf vdp vdn fp fn 0 ilfq_lpf
xota vdd 0 fn fp vctrl vtest iota ilfq_ota
vctrl vctrl 0 {vdd/2}

.options method=gear reltol=1e-4
.tran 1p {tstop} 0 2p
.control
save vdp vdn outp i(vmi) i(vmp) i(vmn) @q.xinj.xq1.qnpn13g2[ic] @q.xpd.xqr.qnpn13g2[ic] xinj.col xinj.e2 xpd.sx xpd.sr
run
set wr_singlescale
set wr_vecnames
let iport = i(vmi)
let ipp = i(vmp)
let ipn = i(vmn)
let ic = @q.xinj.xq1.qnpn13g2[ic]
let icr = @q.xpd.xqr.qnpn13g2[ic]
wrdata model_pd.txt v(vdp) v(vdn) v(outp) iport ipp ipn ic icr v(xinj.col) v(xinj.e2) v(xpd.sx) v(xpd.sr)
.endc
.end
