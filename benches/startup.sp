* startup: oscillator from rest after a 100 ps supply ramp, tone off
.include ../cells/ilfq.spice

.param code=0
.param ocode=16
.param tstop=20n

* supply, 100 ps ramp
vdd vdd 0 pwl(0 0 100p {vdd})
* reference current, ramped just after the supply as the bench's bias source would be
ibias vdd ibias pwl(0 0 100p 0 200p 100u)

* tone source idle, still 50 ohm at the input
rsrc inj 0 50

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

.tran 1p {tstop} 0 2p
.control
save outp outn xdut.xvco.tail xdut.xinj.col xdut.xinj.e1 xdut.xpd.sx xdut.xpd.sr
run

* settled amplitude over the last 4 ns, then the first crossing of 90% of it
let vdiff = v(outp)-v(outn)
meas tran vsettled max vdiff from=16n to=20n
let threshold = 0.9*vsettled
meas tran t90 when vdiff=$&threshold rise=1
let time_ns = t90*1e9

* largest VCE of any HBT over the whole run (the bias diode's is its VBE)
let vce_p = v(outp)-v(xdut.xvco.tail)
let vce_n = v(outn)-v(xdut.xvco.tail)
let vce_i = v(xdut.xinj.col)-v(xdut.xinj.e1)
let vce_r = v(xdut.xpd.sx)-v(xdut.xpd.sr)
meas tran vce_q1 max vce_p
meas tran vce_q2 max vce_n
meas tran vce_inj_v max vce_i
meas tran vce_rep max vce_r
let vce_max_v = vce_q1
if vce_q2 > vce_max_v
  let vce_max_v = vce_q2
end
if vce_inj_v > vce_max_v
  let vce_max_v = vce_inj_v
end
if vce_rep > vce_max_v
  let vce_max_v = vce_rep
end
print time_ns vce_max_v vce_inj_v
.endc
.end
