* ilfq_inj: class-C npn13G2 injector into OUTP, with a matching load on OUTN

.subckt ilfq_inj vdd vss inj outp outn iinj vbb

* input coupling
xcin inj a cap_cmim w=18.3u l=18.3u

* lag RC, wRC = 1.56 at 2.75 GHz (451 ohm with its contacts, 200 fF)
xrl a b vss rppd w=2u l=3.2u
xcl b vss cap_cmim w=11.5u l=11.5u

* base bias, VBB plus a third of VDD - VBB (about 110 mV at tt): with the tone absent the emitter
* then sits near 0.17 V or more, so the mirror stays in saturation and the average current holds.
* 1.6 kohm Thevenin charges the coupling caps in about 1 ns, so the emitter is up before the tank's
* start-up overshoot, which would otherwise meet an emitter still at VSS
xrb vbb b vss rppd w=0.5u l=4.6u
xru vdd b vss rppd w=0.5u l=9.3u

* injector, Nx=8 with self-heating off. Its internal re (3.6 ohm) keeps the 2 mA pulse
* exponential and narrow. Class-C, it spends most of each cycle near zero current, where the kit's
* thermal node stalls the time step; its rise is 1.7 kK/W x 0.3 mW, about 0.5 K, so selft=0
xq1 col b e1 vss npn13G2 Nx=8 selft=0

* emitter degeneration, about 4 ohm
xre e1 e2 vss rppd w=40u l=0.3u

* bypassed mirror, 13 x IINJ (about 340 uA at tt), which puts the lock range near 0.33 %. The
* tone lifts the emitter by about 0.15 V, and even at L=2u the mirror then gains 10 to 13 %
xce e2 vss cap_cmim w=60u l=60u
xmd iinj iinj vss vss sg13_lv_nmos w=16u l=2u ng=2 as=3.6p ad=3.0p ps=21u pd=19u
xme e2 iinj vss vss sg13_lv_nmos w=208u l=2u ng=26 as=34p ad=32p ps=235u pd=230u

* collector fed from VDD through 330 ohm (0.11 V of drop), coupled to OUTP through 220 fF, so the
* tone-rate harmonics of the pulse flow into the tank and not through the feed
xrc vdd col vss rppd w=1u l=1.0u
xck col outp cap_cmim w=12u l=12u

* matching load on OUTN
xrcm vdd dm vss rppd w=1u l=1.0u
xckm dm outn cap_cmim w=12u l=12u

* wire load
xwc col vss cparasitic c=5f
xwb b vss cparasitic c=3f
.ends ilfq_inj
