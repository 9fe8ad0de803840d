* model_path: small-signal path from the PD outputs to VCTRL through the top level's wiring, tone absent
.include ../cells/ilfq.spice

.param code=6
.param ocode=16
.param iavg=205u
.param vlock={vdd/2}

vdd vdd 0 {vdd}
ibias vdd ibias 100u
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

* The replica's average current with the tone on, drawn from the PD's loads, so the OTA's inputs sit
* where they do in lock. VCTRL is held at the lock point for the operating point only: 1 H is open
* circuit from 1 MHz up
idcp xdut.vdp 0 {iavg/2}
idcn xdut.vdn 0 {iavg/2}
lhold xdut.vctrl hold 1
vhold hold 0 {vlock}

* 1 A into VDN and out of VDP, so VDN - VDP is the PD output's differential impedance
iac xdut.vdp xdut.vdn dc 0 ac 1

.options method=gear reltol=1e-4
.control
op
print v(xdut.vdp) v(xdut.vdn) v(xdut.vctrl) v(xdut.xota.tail)
ac dec 50 1e3 3e10
set wr_singlescale
set wr_vecnames
let vd = v(xdut.vdn) - v(xdut.vdp)
let vf = v(xdut.fn) - v(xdut.fp)
let vdre = real(vd)
let vdim = imag(vd)
let vfre = real(vf)
let vfim = imag(vf)
let vcre = real(v(xdut.vctrl))
let vcim = imag(v(xdut.vctrl))
wrdata model_path.txt vdre vdim vfre vfim vcre vcim
.endc
.end
