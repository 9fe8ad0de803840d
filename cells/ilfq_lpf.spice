* ilfq_lpf: two light RC sections per path, each pole near 80 GHz on its own

.subckt ilfq_lpf vdp vdn fp fn vss

* path from VDP; 100 ohm and 10 fF a section, so the PD's load resistors and the OTA's input set the
* chain's pole, and the sections take off only the pulse edges
xr1p vdp mp vss rppd w=2u l=0.5u
xc1p mp vss cap_cmim w=2.6u l=2.6u
xr2p mp fp vss rppd w=2u l=0.5u
xc2p fp vss cap_cmim w=2.6u l=2.6u

* path from VDN
xr1n vdn mn vss rppd w=2u l=0.5u
xc1n mn vss cap_cmim w=2.6u l=2.6u
xr2n mn fn vss rppd w=2u l=0.5u
xc2n fn vss cap_cmim w=2.6u l=2.6u
.ends ilfq_lpf
