* ilfq_vco: npn13G2 cross-coupled LC oscillator, 4-bit cap_cmim bank, varactor pair on VCTRL

.subckt ilfq_vco vdd vss outp outn vctrl b3 b2 b1 b0 ivco

* coil, centre tap on VDD
xcoil outp vdd outn vss inductor3 w=8u s=3u d=120u nr_r=2

* cross-coupled pair, Nx=4 each: against Nx=2 the lower base and emitter resistance raise the pair's
* negative conductance at 10 GHz by about a third, which the start-up loop gain at code 15 needs
xq1 outp outn tail vss npn13G2 Nx=4
xq2 outn outp tail vss npn13G2 Nx=4

* tail mirror, 1:21 from 200 uA, 4.2 mA; L=0.5u for output resistance, wide for 0.15 V headroom at slow.
* At 1:17.5 the whole circuit gave 276 mV of swing at slow, 10 GHz, against the 300 mV row
xmd ivco ivco vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=2.4p ad=1.9p ps=13u pd=11u
xmt tail ivco vss vss sg13_lv_nmos w=210u l=0.5u ng=42 as=40.8p ad=36p ps=227u pd=224u

* varactors: inversion-mode nMOS, source and drain on VCTRL, gates AC-coupled from the tank, so the
* frequency rises with VCTRL. The kit's svaricap is not used because its well diode stops ngspice above
* about 52 C. L=0.3u trades Q against the overlap and junction capacitance that VCTRL sees; 168 um
* per side gives about 13 % of tuning at 10 GHz within 20 to 80 % of VDD at tt
xv1 vctrl gp vctrl vss sg13_lv_nmos w=168u l=0.3u ng=28 as=32p ad=32p ps=224u pd=224u
xv2 vctrl gn vctrl vss sg13_lv_nmos w=168u l=0.3u ng=28 as=32p ad=32p ps=224u pd=224u

* coupling caps, about 4x the inverted varactor; 1.5 kohm gate resistors settle the gates in about 4 ns
xcvp outp gp cap_cmim w=40u l=40u
xcvn outn gn cap_cmim w=40u l=40u
xrvp gp vgb vss rppd w=0.5u l=2.6u
xrvn gn vgb vss rppd w=0.5u l=2.6u

* gate bias, 0.98 V at tt: a diode-connected nMOS on a divider, fed with 60 uA mirrored from IVCO, so
* the bias follows the threshold over the corners (1.01 V at slow, 0.93 V at fast). With the tank swing
* on the gates the C-V slope sits about 0.38 V below the bias. The pMOS source is small because a
* current source into a large gate or bypass capacitance left the bias unsettled for 50 ns
xmb pb ivco vss vss sg13_lv_nmos w=3u l=0.5u ng=1 as=1.1p ad=1.1p ps=6.7u pd=6.7u
xmpb pb pb vdd vdd sg13_lv_pmos w=40u l=0.3u ng=4 as=7.6p ad=6.8p ps=49u pd=47u
xmps vgb pb vdd vdd sg13_lv_pmos w=40u l=0.3u ng=4 as=7.6p ad=6.8p ps=49u pd=47u
xmg vgb vgb vmid vss sg13_lv_nmos w=40u l=0.3u ng=8 as=7.6p ad=7.6p ps=53u pd=53u
xrm1 vdd vmid vss rppd w=1u l=10.8u
xrm2 vmid vss vss rppd w=1u l=8.4u
xcm vmid vss cap_cmim w=20u l=20u
xcg vgb vss cap_cmim w=10u l=10u

* band bank, 42, 100, 200 and 390 fF per side, sized with the fixed cap below for 9.4 to 12.8 GHz at
* mid-rail; the LSB is below half of bit 1 to hold the step at the top code within 2.9 % at slow; switch Ron*W is 590 ohm*um (tables/switch.csv), so 18 um gives the LSB branch a Q near 18
* at 11 GHz and each bit keeps that Q
xb0p outp s0p cap_cmim w=5.25u l=5.25u
xb0n outn s0n cap_cmim w=5.25u l=5.25u
xs0 s0p b0 s0n vss sg13_lv_nmos w=18u l=0.13u ng=6 as=3.4p ad=3.4p ps=24u pd=24u
xr0p s0p vss vss rppd w=0.5u l=20u
xr0n s0n vss vss rppd w=0.5u l=20u

xb1p outp s1p cap_cmim w=8.15u l=8.15u
xb1n outn s1n cap_cmim w=8.15u l=8.15u
xs1 s1p b1 s1n vss sg13_lv_nmos w=36u l=0.13u ng=12 as=6.8p ad=6.8p ps=48u pd=48u
xr1p s1p vss vss rppd w=0.5u l=20u
xr1n s1n vss vss rppd w=0.5u l=20u

xb2p outp s2p cap_cmim w=11.55u l=11.55u
xb2n outn s2n cap_cmim w=11.55u l=11.55u
xs2 s2p b2 s2n vss sg13_lv_nmos w=72u l=0.13u ng=24 as=13.7p ad=13.7p ps=96u pd=96u
xr2p s2p vss vss rppd w=0.5u l=20u
xr2n s2n vss vss rppd w=0.5u l=20u

xb3p outp s3p cap_cmim w=16.12u l=16.12u
xb3n outn s3n cap_cmim w=16.12u l=16.12u
xs3 s3p b3 s3n vss sg13_lv_nmos w=144u l=0.13u ng=48 as=27.4p ad=27.4p ps=192u pd=192u
xr3p s3p vss vss rppd w=0.5u l=20u
xr3n s3n vss vss rppd w=0.5u l=20u

* fixed tank capacitance, 23 fF across the tank: sets code 0 at 12.8 GHz at mid-rail
xcf outp outn cap_cmim w=3.9u l=3.9u

* wire load, tank nodes to the pair and the bank
xwp outp vss cparasitic c=12f
xwn outn vss cparasitic c=12f
.ends ilfq_vco
