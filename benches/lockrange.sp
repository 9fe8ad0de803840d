* lockrange: whole ILFQ with VCTRL held, tone moved from the free-running centre to the test tone
.include ../cells/ilfq.spice
.include bands.inc

.param finj=2.75e9
.param finj0=2.75e9
.param tsweep=6n
.param tramp=8n
.param tstop=40n
.param tref=36n
.param fslope=0
.param fcurve=0
.param fcube=0
.param code={code_11g0}
.param ocode=16
.param vhold={vdd/2}
.param powerup=1
.param atone=0.6325

* supply, 100 ps ramp, and the reference current just after it
vdd vdd 0 pwl(0 {vdd*(1-powerup)} 100p {vdd})
ibias vdd ibias pwl(0 {100u*(1-powerup)} 100p {100u*(1-powerup)} 200p 100u)

* tone, 0 dBm available from 50 ohm. It starts at finj0, where the oscillator locks as it starts, and
* moves to finj over tramp from tsweep with its phase continuous, fast at first and slowing to a stop
* (cubic ease-out), because near a lock edge the locked phase follows ever more slowly.
* After power-up the varactor gate bias settles for about 60 ns and the free-running frequency moves
* by 0.6 to 1 % meanwhile, several times the lock range. The tone follows that creep (fslope, fcurve
* and fcube, a cubic in time about tref), so its offset from the free-running frequency stays put
* while the run is judged. finj and finj0 are the frequencies at tref.
btone src 0 v=atone*sin(2*pi*(finj0*time
+ + (finj-finj0)*(time < tsweep ? 0 : (time < tsweep+tramp
+     ? time-tsweep-tramp/4 + tramp*(1-(time-tsweep)/tramp)*(1-(time-tsweep)/tramp)*(1-(time-tsweep)/tramp)*(1-(time-tsweep)/tramp)/4
+     : time-tsweep-tramp/4))
+ + fslope*((time-tref)*(time-tref) - tref*tref)/2
+ + fcurve*((time-tref)*(time-tref)*(time-tref) + tref*tref*tref)/3
+ + fcube*((time-tref)*(time-tref)*(time-tref)*(time-tref) - tref*tref*tref*tref)/4))
rsrc src inj 50

* band code through 1 kohm per pin
vb3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 d0 0 {vdd*(code-2*floor(code/2))}
rb3 d3 b3 1k
rb2 d2 b2 1k
rb1 d1 b1 1k
rb0 d0 b0 1k

* offset trim code through 1 kohm per pin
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

xdut vdd 0 inj ibias outp outn b3 b2 b1 b0 o4 o3 o2 o1 o0 vtest ilfq

* control held; the OTA's output current goes into this source
vhold xdut.vctrl 0 {vhold}

* mixer LO-port load and tester probe
xcmp outp 0 cap_cmim w=5.16u l=5.16u
xcmn outn 0 cap_cmim w=5.16u l=5.16u
xrm outp outn 0 rppd w=1u l=7.7u
rprobe vtest 0 1meg
cprobe vtest 0 1p

.options method=gear reltol=1e-4
.tran 1p {tstop} 0 2p

.control
save outp outn
run
set wr_singlescale
set wr_vecnames
let vdiff = v(outp)-v(outn)
wrdata lockrange.txt vdiff
.endc
.end
