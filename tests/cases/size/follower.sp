ab_stage follower with a transconductance first stage, quiescent current
.lib cornerMOSlv.lib mos_tt
.temp 27
.include params.inc
.include ab_stage.spice

x1 in out vdd vddo 0 vbn vbp vbm ab_stage
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vddb vddb 0 {vdd}
vbn vbn 0 {vbn}
vbp vbp 0 {vbp}

* mirror reference drawn as one wide finger
xref vbm vbm vddb vddb sg13_lv_pmos w={mirror_unit_w*mirror_units} l={mirror_l} ng=1
iref vbm 0 {ib}

* the stage inverts, so the first stage feeds out - mid into the input node. It is limited to 5 uA
* and clamped to the rails as in the benches
.model clamp d is=1e-15
vmid mid 0 {vdd/2}
bota 0 in i = 5u * tanh(100u * (v(out) - v(mid)) / 5u)
rota in mid 1meg
dtop in vdd clamp
dbottom 0 in clamp
rload out mid 500

.control
set num_threads=1
op
let iq = -i(vddo)
let offset = v(out) - v(mid)
echo "follower_iq = $&iq"
echo "follower_offset = $&offset"
.endc
.end
