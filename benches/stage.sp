ab_stage follower with ideal bias, quiescent figures
.include $ROOT/build/size/ab_stage_bias.spice

xdut in out vdd vddo 0 vbn vbp vbm ab_stage
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vddb vddb 0 {vdd}
vbn vbn 0 {vbn_ideal}
vbp vbp 0 {vbp_ideal}
xref vbm vddb ab_stage_reference
iref vbm 0 {ib_ref}

* first stage of 100 uS into 1 Mohm, fed with out - mid because the stage inverts. Without a limit
* the op can settle on a false solution with the input far beyond the rails, so the current is limited
* to 5 uA (gm/ID of 20) and two diodes clamp the input to the rails. The diodes leak under 0.1 nA up
* to 125 C.
.model clamp d is=1e-15
vmid mid 0 {vdd/2}
bota 0 in i = 5u * tanh(100u * (v(out) - v(mid)) / 5u)
rota in mid 1meg
dtop in vdd clamp
dbottom 0 in clamp
rload out mid 500
cload out mid 50p

.control
set num_threads=1
op
let iq_out_ua = -i(vddo) * 1e6
let idr_ua = -i(vdd) * 1e6
let qc = idr_ua / iq_out_ua
let offset_mv = (v(out) - v(mid)) * 1e3
echo "iq_out_ua = $&iq_out_ua"
echo "idr_ua = $&idr_ua"
echo "qc = $&qc"
echo "offset_mv = $&offset_mv"
.endc
.end
