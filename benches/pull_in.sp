* pull_in: whole ILFQ at 11 GHz as lock_typ, with the tone switched off from tdrop to tback
.include ../cells/ilfq.spice
.include bands.inc

.param finj=2.75e9
.param code={code_11g0}
.param ocode=16
.param tstop={320/finj}
.param vstart={vdd/2}
.param powerup=1
.param atone=0.6325
.param tdrop=1
.param tback=2

* supply, 100 ps ramp; with powerup=0 the run starts from the operating point, oscillator at rest
vdd vdd 0 pwl(0 {vdd*(1-powerup)} 100p {vdd})
* reference current, ramped just after the supply as the bench's bias source would be
ibias vdd ibias pwl(0 {100u*(1-powerup)} 100p {100u*(1-powerup)} 200p 100u)

* tone: 0 dBm available from 50 ohm, with phase noise of -140 dBc/Hz at 1 MHz as a seeded random walk;
* samples every 100 ps, which keeps the noise density at 1 MHz and spares the solver a breakpoint
* every 10 ps
itone 0 phi trrandom(2 100p 0 0.0626 0)
cphi phi 0 1u
rphi phi 0 1e9
* tone gate, 100 ps edges; the defaults keep the tone on through any run
vtoneon toneon 0 pwl(0 1 {tdrop} 1 {tdrop+100p} 0 {tback} 0 {tback+100p} 1)
btone src 0 v=atone*v(toneon)*sin(2*pi*finj*time+v(phi))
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

* mixer LO-port load and tester probe
xcmp outp 0 cap_cmim w=5.16u l=5.16u
xcmn outn 0 cap_cmim w=5.16u l=5.16u
xrm outp outn 0 rppd w=1u l=7.7u
rprobe vtest 0 1meg
cprobe vtest 0 1p

.ic v(xdut.vctrl)={vstart} v(xdut.xota.z)={vstart}
.options method=gear reltol=1e-4
.tran 1p {tstop} 0 2p

.meas tran vtest_v avg v(vtest) from={tstop-20/finj} to={tstop}

.control
save outp outn vtest vdd#branch xdut.xvco.tail xdut.xinj.col xdut.xinj.e1 xdut.xpd.sx xdut.xpd.sr
run
set wr_singlescale
set wr_vecnames
let vdiff = v(outp)-v(outn)
let idd = -vdd#branch
wrdata pull_in.txt vdiff v(vtest) idd v(outp) v(outn) v(xdut.xvco.tail) v(xdut.xinj.col) v(xdut.xinj.e1) v(xdut.xpd.sx) v(xdut.xpd.sr)
.endc
.end
