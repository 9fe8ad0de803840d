* ideal one-pole stand-ins for the loop filter: path p at 10 GHz, path n at 5 GHz
.subckt ilfq_lpf vdp vdn fp fn vss
rp vdp fp 1k
cp fp vss 15.9155f
rn vdn fn 1k
cn fn vss 31.831f
.ends ilfq_lpf
