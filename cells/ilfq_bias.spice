* ilfq_bias: mirrors from IBIAS and the injector's VBE reference

.subckt ilfq_bias vdd vss ibias ivco iinj ipd iota vbb

* reference diode, 100 uA from the bench. L=0.5u throughout, because the gate area on IBIAS and
* PBIAS, charged by the first microamps after power-up, sets the start-up time
xmn0 ibias ibias vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u

* sink for the pMOS master, 2 x IBIAS, so the master's larger gm settles the shared gate sooner
xmn1 pbias ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=2.4p ad=1.9p ps=13u pd=11u

* pMOS master and sourcing outputs, ratios to the 200 uA master
xmp0 pbias pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=4.3p ad=3.8p ps=26u pd=24u
xmp1 ivco pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=4.3p ad=3.8p ps=26u pd=24u
xmp2 iinj pbias vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 as=0.9p ad=0.9p ps=5.7u pd=5.7u
xmp3 ipd pbias vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 as=0.9p ad=0.9p ps=5.7u pd=5.7u
xmp4 vbb pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 as=5.9p ad=5.4p ps=38u pd=36u
xmp5 iota pbias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=2.4p ad=1.9p ps=13u pd=11u

* class-C base bias, about 0.89 V at tt: VBE of a diode-connected npn13G2 plus the drop of about
* 270 uA in 280 ohm. 300 uA in all, because the PD's replica divider takes 45 uA of it and both
* class-C base networks charge their input coupling caps from VBB; its source resistance, about
* 0.4 kohm, keeps VBB within 5 % while they do
xrb vbb vbe vss rppd w=1u l=0.8u
* self-heating off, because its thermal node stopped the fast corner's first time point; 270 uA at
* 0.75 V into the kit's 11.3 kK/W for Nx=1 is a 2.3 K rise, set through dtemp
xqr vbe vbe vss vss npn13G2 Nx=1 selft=0 dtemp=2.3
xcb vbb vss cap_cmim w=10u l=10u
.ends ilfq_bias
