* model_vco: tank admittance and noise with the tail on and off, and the tone-off tuning curve from a VCTRL ramp
.include ../cells/ilfq_vco.spice

.param code=6
.param finj=2.75e9
* VCTRL at mid-rail for AC and noise; the transient starts at lo, ramps to hi and back (fractions of VDD).
* The ramp runs past 0.1 to 0.9 VDD because the varactor gates lag VCTRL by up to 0.1 V.
.param mid=0.5
.param lo=0
.param hi=1
.param t_start=5n
.param t_ramp=10n
* 0: start from the operating point with the tank nodes kicked apart; 1: from a 100 ps supply ramp,
* after which the injector's and PD's bias networks move the frequency by about 0.15 % for 50 ns
.param powerup=0
.param tstop={t_start+2*t_ramp}

* supplies; the VCO core has its own source so its current can be read
vdd vdd 0 dc {vdd} pwl(0 {vdd*(1-powerup)} 100p {vdd})
vddv vddv 0 dc {vdd} pwl(0 {vdd*(1-powerup)} 100p {vdd})
ibias vdd ibias dc 100u pwl(0 {100u*(1-powerup)} 100p {100u*(1-powerup)} 200p 100u)

* control: start-up at lo, then up to hi and back down
vc vctrl 0 dc {mid*vdd} pwl(0 {lo*vdd} {t_start} {lo*vdd} {t_start+t_ramp} {hi*vdd} {tstop} {lo*vdd})

* band code through 1 kohm per pin
vb3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 d0 0 {vdd*(code-2*floor(code/2))}
rb3 d3 b3 1k
rb2 d2 b2 1k
rb1 d1 b1 1k
rb0 d0 b0 1k

* VCO reference; the bias cell serves the injector and the PD, which load the tank as in the whole
* circuit, tone absent
ivco vdd ivco dc 200u pwl(0 {200u*(1-powerup)} 100p 200u)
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

* differential test current, idle in the transient
itest outn outp dc 0 ac 0

* a lone rppd beside a plain resistor, for the check that the kit's resistor makes thermal noise
itr 0 rt dc 0 ac 0
xrt rt 0 0 rppd w=1u l=9.07u
iref 0 rr dc 0 ac 0
rref rr 0 2k

* From rest the tank nodes start 50 mV apart, so the oscillator starts at once. With the supply ramp
* every node starts at VSS anyway.
.ic v(outp)={(1-powerup)*(vdd+25m)} v(outn)={(1-powerup)*(vdd-25m)}

* numbers for the control section
vnfinj nfinj 0 {finj}
vntstop ntstop 0 {tstop}

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
let f3 = 3*@vnfinj[dc]
let f5 = 5*@vnfinj[dc]
set f3 = "$&f3"
set f5 = "$&f5"
let tstop = @vntstop[dc]
set tstop = "$&tstop"

* resistor noise
noise v(rt) itr lin 1 1e9 1e9
echo "rppd_noise = $&onoise_spectrum"
noise v(rr) iref lin 1 1e9 1e9
echo "plain_noise = $&onoise_spectrum"
alter @itr[acmag] = 1
alter @iref[acmag] = 1
ac lin 1 1e9 1e9
let rppd_ohm = real(v(rt))
let plain_ohm = real(v(rr))
echo "rppd_ohm = $&rppd_ohm"
echo "plain_ohm = $&plain_ohm"
alter @itr[acmag] = 0
alter @iref[acmag] = 0

* Tail off: the tail mirror is scaled to nothing. Setting IVCO to zero instead would also remove the
* varactor gate bias (0.98 to 0.57 V at tt) and move the tank.
alter n.xvco.xmt.nsg13_lv_nmos mult = 1e-6
alter @itest[acmag] = 1
op
let core_off = -i(vddv)
echo "core_off = $&core_off"
ac lin 1401 6e9 20e9
let zre = real(v(outp)-v(outn))
let zim = imag(v(outp)-v(outn))
wrdata ac_off.txt zre zim
let bdiff = imag(1/(v(outp)-v(outn)))
let f_zero = 0
meas ac f_zero when bdiff=0 rise=1
echo "f_zero = $&f_zero"
set f0 = "$&f_zero"
ac lin 3 $f3 $f5
let zre = real(v(outp)-v(outn))
let zim = imag(v(outp)-v(outn))
wrdata z_harmonics.txt zre zim

* The input-referred noise of the test current is the port's short-circuit noise current.
noise v(outp,outn) itest lin 1 $f0 $f0
echo "noise_f = $&frequency"
echo "noise_off = $&inoise_spectrum"

* tail on, pair balanced at its operating point
alter n.xvco.xmt.nsg13_lv_nmos mult = 1
op
let core_on = -i(vddv)
let vgate_dc = v(xvco.vgb)
echo "core_on = $&core_on"
echo "vgate_dc = $&vgate_dc"
ac lin 1401 6e9 20e9
let zre = real(v(outp)-v(outn))
let zim = imag(v(outp)-v(outn))
wrdata ac_on.txt zre zim
noise v(outp,outn) itest lin 1 $f0 $f0
echo "noise_on = $&inoise_spectrum"
alter @itest[acmag] = 0

* start-up and ramps; gear at a 2 ps step, as in every transient bench here, reads 11 GHz about 0.6 % low
save outp outn vctrl vc#branch vddv#branch xvco.gp xvco.gn
tran 1p $tstop 0 2p
let vdiff = v(outp)-v(outn)
let ivctrl = -i(vc)
let icore = -i(vddv)
let vgate = (v(xvco.gp)+v(xvco.gn))/2
wrdata tran.txt vdiff v(vctrl) ivctrl icore vgate
.endc
.end
