* ota_ac: the OTA's mirror pole, the -3 dB frequency of v(x)/vin with VCTRL held at mid-rail, and its
* transconductance into VCTRL
.include ../cells/ilfq_ota.spice
vdd vdd 0 {vdd}

* 100 uA into IOTA, as the bias cell's xmp5 gives it; inputs at the PD outputs' level
iota vdd iota 100u
vcm cm 0 0.83
vp inp cm dc 0 ac 0.5
ep inn cm inp cm -1
vhold vctrl 0 {vdd/2}
xota vdd 0 inp inn vctrl vtest iota ilfq_ota

.ac dec 50 1e6 1e11
.control
run
let vin = v(inp) - v(inn)
let hx = db(v(xota.x) / vin)
let hn = hx - hx[0]
meas ac mirror_pole when hn=-3.0103
let mirror_pole_ghz = mirror_pole / 1e9
let gm = real(i(vhold) / vin)
let gm_ms = gm[0] * 1e3
echo "mirror_pole_ghz = $&mirror_pole_ghz"
echo "gm_ms = $&gm_ms"
.endc
.end
