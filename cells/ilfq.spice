* ilfq: top level, wiring only

.subckt ilfq vdd vss inj ibias outp outn b3 b2 b1 b0 o4 o3 o2 o1 o0 vtest
xbias vdd vss ibias ivco iinj ipd iota vbb ilfq_bias
xvco vdd vss outp outn vctrl b3 b2 b1 b0 ivco ilfq_vco
xinj vdd vss inj outp outn iinj vbb ilfq_inj
xpd vdd vss inj outp outn vdp vdn ipd vbb o4 o3 o2 o1 o0 ilfq_pd
xlpf vdp vdn fp fn vss ilfq_lpf
* the OTA takes VDN's path on its non-inverting input, so the loop's stable null is the injection's
* in-phase point; the other way round the loop held the output half a turn from it
xota vdd vss fn fp vctrl vtest iota ilfq_ota
.ends ilfq
