ab_stage with its output held, ac from the input to the driver nodes
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.include params.inc
.include ab_stage.spice

x1 in out vdd vddo 0 vbn vbp vbm ab_stage
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vddb vddb 0 {vdd}
vbn vbn 0 {vbn}
vbp vbp 0 {vbp}
xref vbm vbm vddb vddb sg13_lv_pmos w={mirror_unit_w*mirror_units} l={mirror_l} ng=1
iref vbm 0 {ib}
vin in 0 dc {vin_op} ac 1
vhold out 0 {vdd/2}

.control
set num_threads=1
op
ac dec 200 1k 10g
let mirror = mag(v(x1.mir) / v(in))
let node_a = mag(v(x1.a) / v(x1.mir))
let node_b = mag(v(x1.b) / v(x1.mir))
let gmout = mag(i(vhold) / v(in))
let mirror_low = mirror[0]
let a_low = node_a[0]
let b_low = node_b[0]
let gmout_low = gmout[0]
let mirror_edge = mirror_low / sqrt(2)
let a_edge = a_low / sqrt(2)
let b_edge = b_low / sqrt(2)
meas ac f_mir when mirror = mirror_edge fall = 1
meas ac f_a when node_a = a_edge fall = 1
meas ac f_b when node_b = b_edge fall = 1
echo "gmout_dc = $&gmout_low"
.endc
.end
