* model_class_c_noise: collector noise of the injector and the PD replica, each held at its pulse peak
.include ../cells/ilfq_inj.spice
.include ../cells/ilfq_pd.spice
.include ../cells/ilfq_bias.spice
.include ../cells/ilfq_lpf.spice
.include ../cells/ilfq_ota.spice

.param finj=2.75e9
.param ipkinj=2m
.param ipkrep=1.3m
.param vcol=1.0
.param ve2=0.38
.param vsx=0.6
.param vsr=0.12

vdd vdd 0 {vdd}
ibias vdd ibias 100u

* tone source idle with its 50 ohm in place, and the tank at rest
vtone src 0 dc 0 ac 1
rsrc src inj 50
voutp outp 0 {vdd}
voutn outn 0 {vdd}

xbias vdd 0 ibias ivco iinj ipd iota vbb ilfq_bias
vivco ivco 0 0.3

* injector, read through the ammeter in its OUTP branch, where its injected current is read too
xinj vdd 0 inj oi outn iinj vbb ilfq_inj
vmi outp oi 0
hinj ninj 0 vmi 1

* PD, with the replica's collector (the switches' common source) held by vsx, whose current is read
xpd vdd 0 inj outp outn vdp vdn ipd vbb vdd 0 0 0 0 ilfq_pd
vsx xpd.sx 0 {vsx}
hrep nrep 0 vsx 1

xlpf vdp vdn fp fn 0 ilfq_lpf
xota vdd 0 fn fp vctrl vtest iota ilfq_ota
vctrl vctrl 0 {vdd/2}

* A noiseless current into each base, found below, holds each device at its pulse peak. The emitter
* mirrors cannot sink the peak at DC, so the bypassed emitter nodes are held at their running
* level through ideal chokes, and so is the injector's collector, whose feed would otherwise drop
* about 0.6 V. The chokes are open at f_out and make no noise.
ibinj 0 xinj.b dc 0
ibrep 0 xpd.g dc 0
lcol xinj.col ncol 1
vcol ncol 0 {vcol}
le2 xinj.e2 ne2 1
ve2 ne2 0 {ve2}
lsr xpd.sr nsr 1
vsr nsr 0 {vsr}

* switches held off, so that their channel noise stays out of vsx
vgp xpd.gp 0 0
vgn xpd.gn 0 0

* a lone poly resistor, to check that rppd makes thermal noise
itest 0 rt dc 0 ac 1
xrtest rt 0 0 rppd w=1u l=3u

.csparam fout={4*finj}
.csparam ipkinj={ipkinj}
.csparam ipkrep={ipkrep}

* ngspice runs no .noise under KLU
.options sparse
.control
set wr_singlescale
set wr_vecnames
save all @q.xinj.xq1.qnpn13g2[ic] @q.xpd.xqr.qnpn13g2[ic]

* Each forced base current moves the other device through VBB, so the search runs twice. A failed
* meas keeps its old value, so the currents that the op reports are checked afterwards
repeat 2
  dc ibinj 0 1m 2u
  let icerror = @q.xinj.xq1.qnpn13g2[ic] - ipkinj
  meas dc ibinjset when icerror=0
  alter ibinj dc = $&ibinjset
  dc ibrep 0 1m 2u
  let icerror = @q.xpd.xqr.qnpn13g2[ic] - ipkrep
  meas dc ibrepset when icerror=0
  alter ibrep dc = $&ibrepset
end

op
let held_injector = @q.xinj.xq1.qnpn13g2[ic]
let held_replica = @q.xpd.xqr.qnpn13g2[ic]
print held_injector held_replica

noise v(ninj) vtone lin 1 $&fout $&fout
wrdata injector_noise.txt onoise_spectrum
noise v(nrep) vtone lin 1 $&fout $&fout
wrdata replica_noise.txt onoise_spectrum
noise v(rt) itest lin 1 $&fout $&fout
wrdata rppd_noise.txt onoise_spectrum
ac lin 1 $&fout $&fout
let rtest = real(v(rt))
print rtest
.endc
.end
