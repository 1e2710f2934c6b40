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

* behavioural first stage; the stage inverts, so out - mid drives the input node
vmid mid 0 {vdd/2}
gota 0 in out mid 100u
rota in mid 1meg
rload out mid 500
cload out mid 50p
* keeps the op off a false solution whose input lies far beyond the rails
.nodeset v(in)=0.8 v(out)=0.6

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
