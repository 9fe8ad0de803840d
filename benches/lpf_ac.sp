* lpf_ac: each path of the loop filter from an ideal source, output open; its -3 dB frequency
* (the budget puts every pole of the proportional path at or above about 3 GHz)
vdd vdd 0 {vdd}
vp vdp 0 dc 0.83 ac 1
vn vdn 0 dc 0.83 ac 1
xlpf vdp vdn fp fn 0 ilfq_lpf
.ac dec 50 1e8 1e12
.control
run
meas ac pole_p when vdb(fp)=-3.0103
meas ac pole_n when vdb(fn)=-3.0103
let pole_p_ghz = pole_p / 1e9
let pole_n_ghz = pole_n / 1e9
echo "pole_ghz = $&pole_p_ghz"
echo "pole_ghz = $&pole_n_ghz"
.endc
.end
