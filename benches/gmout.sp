line_driver transconductance with in at its closed-loop voltage and out held at mid-supply
.include $ROOT/build/size/miller.spice
.option klu
xdut in out vddo vdd vddb 0 code3 code2 code1 code0 line_driver
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vddb vddb 0 {vdd}

* trim code 8
vcode3 code3 0 {vdd}
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* follower of the quiescent bench, for the operating point of in
.model clamp d is=1e-15
vmid mid 0 {vdd/2}
bota 0 in i = 5u * tanh(100u * (v(out) - v(mid)) / 5u)
rota in mid 1meg
dtop in vdd clamp
dbottom 0 in clamp
ccomp in miller {cc}
rcomp miller out {rc}
rload out mid 500
cload out mid 50p

* held copy: in follows the follower's in plus the ac drive, and the current of vheld is the
* output current
xheld inh outh vddo vdd vddb 0 code3 code2 code1 code0 line_driver
ecopy copy 0 in 0 1
vdrive inh copy dc 0 ac 1
vheld outh mid dc 0

.control
set num_threads=1
op
let vin = v(in)
let iheld_ua = i(vheld) * 1e6
echo "vin_v = $&vin"
echo "iheld_ua = $&iheld_ua"

ac dec 100 10 1g
let gmout = mag(i(vheld))
let gmout_ms = gmout[0] * 1e3
let corner = gmout[0] / sqrt(2)
meas ac f3db when gmout = $&corner fall = 1
let gmout_f3db_mhz = f3db / 1e6
let w2_mrad = gmout[0] / 50p / 1e6
echo "gmout_ms = $&gmout_ms"
echo "gmout_f3db_mhz = $&gmout_f3db_mhz"
echo "w2_mrad = $&w2_mrad"
.endc
.end
