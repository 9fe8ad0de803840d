* ilfq_pd: gate-driven sampling phase detector with a class-C replica of the injector

.subckt ilfq_pd vdd vss inj outp outn vdp vdn ipd vbb o4 o3 o2 o1 o0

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

* offset trim, a 5-bit steering DAC on the loads. Bit k carries 2^k unit sinks to VDP while its pin
* is high and to VDN while it is low, so raising the code lowers VDP and raises VDN - VDP. With the
* tone off each code step is 2 x I_U x R_D (1.67 mV). The PD's sampling takes about a quarter of any
* current drawn from its outputs back, so over the tone's beat the step is 1.28 mV at tt, and code 16
* sits half a step above the PD's own offset

* unit current reference, IPD / 74 (I_U 0.35 uA at tt), so the step follows the replica current. The
* stack is xmd's device cut in four. With its drain-end device at 0.8 um the stack's ratio to IPD moves
* 0.6 % from -20 to 85 C, where four of 0.5 um move 2.6 %
xmr1 ra ipd r1 vss sg13_lv_nmos w=2.1u l=0.8u ng=1
xmr2 r1 ipd r2 vss sg13_lv_nmos w=2.1u l=0.5u ng=1
xmr3 r2 ipd r3 vss sg13_lv_nmos w=2.1u l=0.5u ng=1
xmr4 r3 ipd vss vss sg13_lv_nmos w=2.1u l=0.5u ng=1

* xpb / xpa sets the step. Scale xpb with 1 / R_D when the loads change
xpa ra ra vdd vdd sg13_lv_pmos w=6u l=4u ng=3
xpb nu ra vdd vdd sg13_lv_pmos w=2u l=4u ng=1

* six reference units in a diode, then the bits. Units are 0.6/14.4 um, so each one's current sigma
* is about 1.3 % (3.9 mV um of VT at gm/ID near 8.5, and the 4 nm width sigma) and the 15 to 16 step
* stays within 0.3 of a step at 4 sigma. Note that their gate line charges from the 2 uA reference,
* so after power-up the shift takes about 0.6 us to settle
xmu nu nu vss vss sg13_lv_nmos w=3.6u l=14.4u ng=6
xmu0 t0 nu vss vss sg13_lv_nmos w=0.6u l=14.4u ng=1
xmu1 t1 nu vss vss sg13_lv_nmos w=1.2u l=14.4u ng=2
xmu2 t2 nu vss vss sg13_lv_nmos w=2.4u l=14.4u ng=4
xmu3 t3 nu vss vss sg13_lv_nmos w=4.8u l=14.4u ng=8
xmu4 t4 nu vss vss sg13_lv_nmos w=9.6u l=14.4u ng=16

* steering pairs, one 0.3 um finger for every two units from bit 1 up. Equal densities keep the
* bits' drains T0..T4 level, because a unit's current moves 1.3 % per 100 mV of drain voltage. With
* minimum pairs on every bit the 15 to 16 step came out 0.2 to 0.3 of a step short. Their gates swing
* to VGS (0.95 V), not VDD, so the pairs stay saturated while the slow corner's beat takes VDP down to
* 0.49 V, and the units' drains stay off the outputs. The outputs carry 4.8 um of drain each, and the
* output pole drops from 348 to 342 MHz
xsp0 vdp h0 t0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsn0 vdn l0 t0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsp1 vdp h1 t1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsn1 vdn l1 t1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsp2 vdp h2 t2 vss sg13_lv_nmos w=0.6u l=0.13u ng=2
xsn2 vdn l2 t2 vss sg13_lv_nmos w=0.6u l=0.13u ng=2
xsp3 vdp h3 t3 vss sg13_lv_nmos w=1.2u l=0.13u ng=4
xsn3 vdn l3 t3 vss sg13_lv_nmos w=1.2u l=0.13u ng=4
xsp4 vdp h4 t4 vss sg13_lv_nmos w=2.4u l=0.13u ng=8
xsn4 vdn l4 t4 vss sg13_lv_nmos w=2.4u l=0.13u ng=8

* pin buffers on VGS: the first inverts the pin, the second restores it
xil0 l0 o0 vgs vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xnl0 l0 o0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xih0 h0 l0 vgs vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xnh0 h0 l0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xil1 l1 o1 vgs vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xnl1 l1 o1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xih1 h1 l1 vgs vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xnh1 h1 l1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xil2 l2 o2 vgs vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xnl2 l2 o2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xih2 h2 l2 vgs vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xnh2 h2 l2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xil3 l3 o3 vgs vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xnl3 l3 o3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xih3 h3 l3 vgs vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xnh3 h3 l3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xil4 l4 o4 vgs vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xnl4 l4 o4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xih4 h4 l4 vgs vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xnh4 h4 l4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends ilfq_pd
