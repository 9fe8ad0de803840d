* ilfq_ota: five-transistor transconductor charging the loop capacitor on VCTRL

.subckt ilfq_ota vdd vss inp inn vctrl vtest iota

* tail, 800 uA: 8 x IOTA
xmd iota iota vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=2.4p ad=1.9p ps=13u pd=11u
xmt tail iota vss vss sg13_lv_nmos w=80u l=0.5u ng=16 as=14.3p ad=13.6p ps=96u pd=93u

* input pair at gm/ID near 13 (tables/mos_gmid.csv, 6.7 uA/um at L=0.2u). Its gate capacitance
* against the PD's 2.4 kohm loads is the chain's slowest pole, so the pair stays short. At
* L=0.35u its offset sigma fell from 2.5 to 1.8 mV, but its input capacitance rose by half
* Drawn as ng=2 units in one ABBA row with a dummy at each end; the mirror is drawn the same way
xm1 x inp tail vss sg13_lv_nmos w=60u l=0.2u ng=12 as=9.8p ad=9.0p ps=72u pd=68u
xm2 vctrl inn tail vss sg13_lv_nmos w=60u l=0.2u ng=12 as=9.8p ad=9.0p ps=72u pd=68u

* mirror load, short for a fast mirror pole
xm3 x x vdd vdd sg13_lv_pmos w=60u l=0.2u ng=12 as=9.8p ad=9.0p ps=72u pd=68u
xm4 vctrl x vdd vdd sg13_lv_pmos w=60u l=0.2u ng=12 as=9.8p ad=9.0p ps=72u pd=68u

* loop filter: R_Z 70 ohm against about 0.7 pF of varactor on VCTRL (a pole near 3 GHz), and 30 pF,
* so the integral zero sits near 76 MHz. Power-up leaves C_L off its start value (the varactor gate
* bias couples in, and the OTA pulls towards its balance point while the PD's outputs are still near
* VDD), and the loop bleeds that off with a time constant near R_Z C_L. With 60 pF the final lock run
* at slow, 12 GHz still drifted 5.9 degrees over its last 20 cycles; with 30 pF, 4.5 degrees
xrz vctrl z vss rppd w=4u l=0.81u
* C_L as four equal MIMs, each under the kit's 5625 um2 limit (Mim.g)
xcl1 z vss cap_cmim w=70.5u l=70.5u
xcl2 z vss cap_cmim w=70.5u l=70.5u
xcl3 z vss cap_cmim w=70.5u l=70.5u
xcl4 z vss cap_cmim w=70.5u l=70.5u

* test pin resistor, 5 kohm: with the tester's 1 pF it settles in 5 ns, and above the beat it still
* keeps the probe off VCTRL
xrt vctrl vtest vss rppd w=0.5u l=9.5u
.ends ilfq_ota
