* bias_startup: bias currents and VBB after a 100 ps supply ramp, each output loaded by its own cell
.include ../cells/ilfq_inj.spice
.include ../cells/ilfq_pd.spice
.include ../cells/ilfq_lpf.spice
.include ../cells/ilfq_ota.spice
.include ../cells/ilfq_bias.spice

.param tstop=15n

* supply, 100 ps ramp
vdd vdd 0 pwl(0 0 100p {vdd})
* reference current, ramped just after the supply as the bench's bias source would be
ibias vdd ibias pwl(0 0 100p 0 200p 100u)

* tone source idle, still 50 ohm at the input; tank nodes at the coil's centre tap
rsrc inj 0 50
rtp vdd outp 1
rtn vdd outn 1

xbias vdd 0 ibias ivco_b iinj_b ipd_b iota_b vbb ilfq_bias

* one ammeter per output
vmvco ivco_b ivco 0
vminj iinj_b iinj 0
vmpd ipd_b ipd 0
vmota iota_b iota 0

* the VCO's tail mirror as the load on IVCO, its tail node held where the pair puts it
xmdv ivco ivco 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=2.4p ad=1.9p ps=13u pd=11u
xmtv tail ivco 0 0 sg13_lv_nmos w=175u l=0.5u ng=35 as=34p ad=30p ps=189u pd=187u
rtail vdd tail 250

xinj vdd 0 inj outp outn iinj vbb ilfq_inj
xpd vdd 0 inj outp outn vdp vdn ipd vbb vdd 0 0 0 0 ilfq_pd
xlpf vdp vdn fp fn 0 ilfq_lpf
xota vdd 0 fp fn vctrl vtest iota ilfq_ota
xcvc vctrl 0 cap_cmim w=26u l=26u
rprobe vtest 0 1meg
cprobe vtest 0 1p

.options method=gear reltol=1e-4
.tran 1p {tstop} 0 5p uic
.control
save i(vmvco) i(vminj) i(vmpd) i(vmota) vbb xinj.b xinj.e2 xpd.g xpd.vbr
run
set wr_singlescale
set wr_vecnames
wrdata bias_startup.txt i(vmvco) i(vminj) i(vmpd) i(vmota) v(vbb) v(xinj.b) v(xinj.e2) v(xpd.g)
.endc
.end
