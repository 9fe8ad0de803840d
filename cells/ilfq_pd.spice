* ilfq_pd: gate-driven sampling phase detector with a class-C replica of the injector

.subckt ilfq_pd vdd vss inj outp outn vdp vdn ipd vbb

* input coupling
xcin inj a cap_cmim w=18.3u l=18.3u

* lag RC, wRC = 0.42 at 2.75 GHz (122 ohm with its contacts, 200 fF), the injector's device types.
* The 0.67 that mirrors the injector's network put the null 17 to 33 degrees of output phase early
* in the PD bench, because the switches take part of each pulse late
xrl a g vss rppd w=2u l=0.67u
xcl g vss cap_cmim w=11.5u l=11.5u
xrg vbr g vss rppd w=0.5u l=9.5u

* replica base bias, 0.65 V from VBB; 3.5 kohm Thevenin so the input coupling cap charges in 4 ns
xrr1 vbb vbr vss rppd w=0.5u l=8.65u
xrr2 vbr vss vss rppd w=0.5u l=27.2u
xcr vbr vss cap_cmim w=10u l=10u

* replica of the injector, with self-heating off, because ngspice stalls on its thermal node at the
* zero current between pulses. It dissipates 59 uW at tt (80 uW at fast) in the PD bench, and the
* kit's rth for Nx=1 (11.4 kK/W) makes that a 0.7 K rise, set through dtemp
xqr sx g sr vss npn13G2 Nx=1 selft=0 dtemp=0.7

* bypassed mirror, 10 x IPD. With the tone on it sits at the edge of triode (SR near 0.12 V), and
* the average settles near 205 uA at tt; forcing the full 250 uA widened the pulse and lost K_PD
xcs sr vss cap_cmim w=26u l=26u
xmd ipd ipd vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
xms sr ipd vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=4.3p ad=3.8p ps=26u pd=24u

* steering switches, with no keep-alive current: the replica's average is the only DC through them.
* Their threshold mismatch still tilts its split, by about 2 dVT / (pi x 0.4 V of gate swing), so
* they are 44/0.18 um. At 0.13 um the 2 nm length sigma tilted it a third more, and the longer
* switch costs 4 % of K_PD. 200 fF keeps the gates near 90 % of the tank swing
xmp vdp gp sx vss sg13_lv_nmos w=44u l=0.18u ng=8 as=5.6p ad=8.0p ps=26.7u pd=49.6u
xmn vdn gn sx vss sg13_lv_nmos w=44u l=0.18u ng=8 as=5.6p ad=8.0p ps=26.7u pd=49.6u
xcgp outp gp cap_cmim w=11.5u l=11.5u
xcgn outn gn cap_cmim w=11.5u l=11.5u
xrgp vgs gp vss rppd w=0.5u l=19u
xrgn vgs gn vss rppd w=0.5u l=19u

* sampling loads, 2.4 kohm from a bypassed node that a common 600 ohm drops below VDD, so the
* outputs sit near 0.83 V. Lower drains starve the switches and cost K_PD. w=4u, because the kit's
* 10 nm width sigma alone is 1 % of a 1 um wide resistor
xrc vdd vr vss rppd w=1u l=2.06u
xcr2 vr vss cap_cmim w=30u l=30u
xrdp vr vdp vss rppd w=4u l=36.9u
xrdn vr vdn vss rppd w=4u l=36.9u

* switch gate bias, 0.95 V: it holds the replica's collector up at the pulse peak. At 0.85 V the
* replica saturated at slow (VCE 0.12 V with VBE 0.95 V) and its VBIC model stopped the run
xrb1 vdd vgs vss rppd w=0.5u l=10.5u
xrb2 vgs vss vss rppd w=0.5u l=40u
xcb1 vgs vss cap_cmim w=10u l=10u

.ends ilfq_pd
