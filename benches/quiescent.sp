line_driver follower at mid-supply, quiescent currents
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

* first stage of 100 uS into 1 Mohm, fed with out - mid because the stage inverts, limited to 5 uA
* and clamped to the rails as in the stage bench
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

.control
set num_threads=1
op
let iq_out_ua = -i(vddo) * 1e6
let idr_ua = -i(vdd) * 1e6
let ibias_ua = -i(vddb) * 1e6
let idd_ua = iq_out_ua + idr_ua + ibias_ua
let qc = idr_ua / iq_out_ua
let offset_mv = (v(out) - v(mid)) * 1e3
echo "iq_out_ua = $&iq_out_ua"
echo "idr_ua = $&idr_ua"
echo "ibias_ua = $&ibias_ua"
echo "idd_ua = $&idd_ua"
echo "qc = $&qc"
echo "offset_mv = $&offset_mv"
.endc
.end
