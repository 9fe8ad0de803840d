* vco_tune: free-running frequency, swing, start-up and control capacitance of the VCO against band code and VCTRL
.include ../cells/ilfq_vco.spice

.param code=7
.param vc=0.6

* supplies, 100 ps ramp; the VCO core has its own source so its current can be read
vdd vdd 0 dc {vdd} pwl(0 0 100p {vdd})
vddv vddv 0 dc {vdd} pwl(0 0 100p {vdd})
ibias vdd ibias dc 100u pwl(0 0 100p 0 200p 100u)
* control, with a 20 mV, 1 GHz probe tone from 22 ns for the capacitance it sees while the VCO runs
vc vctrl 0 dc {vc} ac 0 sin({vc} 20m 1e9 22n)

* band code through 1 kohm per pin
vb3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 d0 0 {vdd*(code-2*floor(code/2))}
rb3 d3 b3 1k
rb2 d2 b2 1k
rb1 d1 b1 1k
rb0 d0 b0 1k

* the VCO's reference current ramped with the supply; the bias cell serves the injector and the PD,
* which load the tank as in the whole circuit, tone absent
ivco vdd ivco dc 200u pwl(0 0 100p 200u)
xbias vdd 0 ibias ivco_spare iinj ipd iota vbb ilfq_bias
rspare ivco_spare 0 2.5k
xvco vddv 0 outp outn vctrl b3 b2 b1 b0 ivco ilfq_vco
xinj vdd 0 inj outp outn iinj vbb ilfq_inj
xpd vdd 0 inj outp outn vdp vdn ipd vbb vdd 0 0 0 0 ilfq_pd
rsrc inj 0 50
rota iota 0 5k

* mixer LO-port load
xcmp outp 0 cap_cmim w=5.16u l=5.16u
xcmn outn 0 cap_cmim w=5.16u l=5.16u
xrm outp outn 0 rppd w=1u l=7.7u

* differential test current for the start-up loop gain, idle in the transient
itest outn outp dc 0 ac 0

.options method=gear reltol=1e-4
.control
save outp outn vddv#branch vc#branch xvco.tail xvco.gp

* start-up loop gain: the tank's conductance where its susceptance crosses zero, with the pair biased
* and with its tail current taken away, at the balanced operating point
alter @itest[acmag] = 1
ac lin 1401 6e9 20e9
let ydiff = 1/(v(outp)-v(outn))
let bdiff = imag(ydiff)
let gdiff = real(ydiff)
meas ac f_on when bdiff=0 cross=1
meas ac g_on find gdiff at=f_on
alter ivco dc = 0
ac lin 1401 6e9 20e9
let ydiff = 1/(v(outp)-v(outn))
let bdiff = imag(ydiff)
let gdiff = real(ydiff)
meas ac f_off when bdiff=0 cross=1
meas ac g_off find gdiff at=f_off
let loop_gain = (g_off-ac1.g_on)/g_off
alter ivco dc = 200u

* small-signal capacitance on VCTRL at the operating point, VCO at rest
alter @itest[acmag] = 0
alter @vc[acmag] = 1
ac lin 1 1e9 1e9
let cvctrl_rest_ff = -imag(i(vc))/(2*pi*1e9)*1e15
alter @vc[acmag] = 0

* oscillation from power-up, settled by 19 ns
tran 1p 30n 0 2p
let vdiff = v(outp)-v(outn)
meas tran t1 when vdiff=0 rise=1 td=19n
meas tran t2 when vdiff=0 rise=21 td=19n
let f_ghz = 20/(t2-t1)/1e9
meas tran vmax max vdiff from=19n to=22n
let threshold = 0.9*vmax
meas tran t90 when vdiff=threshold rise=1
let startup_ns = t90*1e9
meas tran tail_min min v(xvco.tail) from=19n to=22n
meas tran icore avg vddv#branch from=19n to=22n
let core_ma = -icore*1e3

* capacitance on VCTRL while running, from the probe tone's quadrature current over eight periods
let quadrature = i(vc)*cos(2*pi*1e9*(time-22n))
meas tran iq avg quadrature from=22n to=30n
let cvctrl_ff = -2*iq/(20m*2*pi*1e9)*1e15

echo "f_ghz = $&f_ghz"
echo "vmax = $&vmax"
echo "startup_ns = $&startup_ns"
echo "tail_min = $&tail_min"
echo "core_ma = $&core_ma"
echo "loop_gain = $&ac2.loop_gain"
echo "cvctrl_ff = $&cvctrl_ff"
meas tran vgate avg v(xvco.gp) from=19n to=22n
echo "vgate = $&vgate"
echo "cvctrl_rest_ff = $&ac3.cvctrl_rest_ff"
.endc
.end
