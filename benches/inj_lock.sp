* inj_lock: VCO, injector, PD and bias with VCTRL held, for the lock range of the injection alone
.include ../cells/ilfq_vco.spice
.include ../cells/ilfq_inj.spice
.include ../cells/ilfq_pd.spice
.include ../cells/ilfq_lpf.spice
.include ../cells/ilfq_bias.spice
.include ../models/inductor3.spice

.param finj=2.75e9
.param finj0=2.75e9
.param t1=12n
.param t2=20n
.param tone=0.6325
.param code=5
.param vc=0.6
.param tstop=30n

* supply and reference from the operating point; a short kick starts the tank
vdd vdd 0 {vdd}
ibias vdd ibias 100u
ikick outp outn pulse(0 200u 0 10p 10p 50p 1)

* tone, 0 dBm available from 50 ohm. It starts at finj0, where the oscillator locks at once, and
* sweeps to finj between t1 and t2 with its phase continuous, so a tone inside the lock range is
* judged without a slow acquisition from the start-up phase
btone src 0 v={tone}*sin(2*pi*{finj0}*time + 2*pi*({finj}-{finj0})*(time < {t1} ? 0 : (time < {t2} ? (time-{t1})*(time-{t1})/(2*({t2}-{t1})) : time-({t1}+{t2})/2)))
rsrc src inj 50

* control held
vc vctrl 0 {vc}

* band code through 1 kohm per pin
vb3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 d0 0 {vdd*(code-2*floor(code/2))}
rb3 d3 b3 1k
rb2 d2 b2 1k
rb1 d1 b1 1k
rb0 d0 b0 1k

xbias vdd 0 ibias ivco iinj ipd iota vbb ilfq_bias
xvco vdd 0 outp outn vctrl b3 b2 b1 b0 ivco ilfq_vco
xinj vdd 0 inj outp outn iinj vbb ilfq_inj
xpd vdd 0 inj outp outn vdp vdn ipd vbb vdd 0 0 0 0 ilfq_pd
xlpf vdp vdn fp fn 0 ilfq_lpf

* the OTA's tail diode as the load on IOTA
xmota iota iota 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=2.4p ad=1.9p ps=13u pd=11u

* mixer LO-port load
xcmp outp 0 cap_cmim w=5.16u l=5.16u
xcmn outn 0 cap_cmim w=5.16u l=5.16u
xrm outp outn 0 rppd w=1u l=7.7u

.options method=gear reltol=1e-4
.tran 1p {tstop} 0 2p
.control
save outp outn xinj.col xinj.e1
run
set wr_singlescale
set wr_vecnames
let vdiff = v(outp)-v(outn)
let vce = v(xinj.col)-v(xinj.e1)
wrdata inj_lock.txt vdiff vce
.endc
.end
