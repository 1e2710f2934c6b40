ab_stage with ideal bias into 500 ohm, output limits and a 1 mV kick held near each of them
.include $ROOT/build/size/ab_stage_bias.spice
.include $ROOT/build/size/miller.spice
.model clamp d is=1e-15

* ideal bias shared by the three copies
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vddb vddb 0 {vdd}
vbn vbn 0 {vbn_ideal}
vbp vbp 0 {vbp_ideal}
xref vbm vddb ab_stage_reference
iref vbm 0 {ib_ref}
vmid mid 0 {vdd/2}

* dc transfer
xdc indc outdc vdd vddo 0 vbn vbp vbm ab_stage
vin indc 0 {vdd/2}
rloaddc outdc mid 500

* followers held at 0.3 and 0.9 V, each with the first stage of the stage bench
xlow inlow outlow vdd vddo 0 vbn vbp vbm ab_stage
vreflow reflow 0 dc 0.3 pwl(0 0.3 1u 0.3 1.001u 0.301)
botalow 0 inlow i = 5u * tanh(100u * (v(outlow) - v(reflow)) / 5u)
rotalow inlow mid 1meg
dtoplow inlow vdd clamp
dbottomlow 0 inlow clamp
ccomplow inlow millerlow {cc}
rcomplow millerlow outlow {rc}
rloadlow outlow mid 500
cloadlow outlow mid 50p

xhigh inhigh outhigh vdd vddo 0 vbn vbp vbm ab_stage
vrefhigh refhigh 0 dc 0.9 pwl(0 0.9 1u 0.9 1.001u 0.901)
botahigh 0 inhigh i = 5u * tanh(100u * (v(outhigh) - v(refhigh)) / 5u)
rotahigh inhigh mid 1meg
dtophigh inhigh vdd clamp
dbottomhigh 0 inhigh clamp
ccomphigh inhigh millerhigh {cc}
rcomphigh millerhigh outhigh {rc}
rloadhigh outhigh mid 500
cloadhigh outhigh mid 50p

.control
set num_threads=1
save outdc outlow outhigh

* input swept from rail to rail at the corner's supply
let top = @vdd[dc]
dc vin 0 $&top 10m
let out_low_v = vecmin(v(outdc))
let out_high_v = vecmax(v(outdc))
echo "out_low_v = $&out_low_v"
echo "out_high_v = $&out_high_v"

* at most 1 ns a step, so that a ring near 50 MHz is resolved
tran 1n 4u 0 1n
meas tran pp_low pp v(outlow) from=3u to=4u
meas tran pp_high pp v(outhigh) from=3u to=4u
meas tran held_low avg v(outlow) from=3u to=4u
meas tran held_high avg v(outhigh) from=3u to=4u
let ring_low_mv = pp_low * 1e3
let ring_high_mv = pp_high * 1e3
let ring_mv = ring_low_mv
if ring_high_mv > ring_low_mv
    let ring_mv = ring_high_mv
end
echo "held_low_v = $&held_low"
echo "held_high_v = $&held_high"
echo "ring_low_mv = $&ring_low_mv"
echo "ring_high_mv = $&ring_high_mv"
echo "ring_mv = $&ring_mv"
wrdata drive.txt v(outlow) v(outhigh)
.endc
.end
