ab_stage follower at 50 pF without a load resistor, loop gain by Tian's probe, the closed-loop gain and a closed-loop step
.include $ROOT/build/size/ab_stage_bias.spice
.include $ROOT/build/size/miller.spice

xdut in outd vdd vddo 0 vbn vbp vbm ab_stage
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vddb vddb 0 {vdd}
vbn vbn 0 {vbn_ideal}
vbp vbp 0 {vbp_ideal}
xref vbm vddb ab_stage_reference
iref vbm 0 {ib_ref}

* first stage as in the stage bench, fed with fb - ref because the stage inverts
.model clamp d is=1e-15
vmid mid 0 {vdd/2}
vstep ref mid dc 0 ac 0 pwl(0 0 0.2u 0 0.201u 10m)
bota 0 in i = 5u * tanh(100u * (v(fb) - v(ref)) / 5u)
rota in mid 1meg
dtop in vdd clamp
dbottom 0 in clamp
ccomp in miller {cc}
rcomp miller out {rc}
cload out mid 50p

* probes: vloop breaks only the outer loop at the first stage's input; vlocal breaks every
* loop at the stage's output, the Miller loop included
vlocal outd out dc 0 ac 0
ilocal 0 out dc 0 ac 0
vloop out fb dc 0 ac 0
iloop 0 fb dc 0 ac 0

.control
set num_threads=1
op

* two runs a probe, voltage then current injection
alter vloop ac = 1
ac dec 100 10 1g
alter vloop ac = 0
alter iloop ac = 1
ac dec 100 10 1g
alter iloop ac = 0
alter vlocal ac = 1
ac dec 100 10 1g
alter vlocal ac = 0
alter ilocal ac = 1
ac dec 100 10 1g
alter ilocal ac = 0

* closed-loop gain from ref, for the margin's second reading
alter vstep ac = 1
ac dec 100 10 1g
alter vstep ac = 0

* Tian's loop gain with a = driven side, b = loaded side of the probe:
* T = -(Tv i + 1 + i) / (Tv (1 + i) + i + 2), Tv = -v(a)/v(b) under voltage injection and
* i the probe current under current injection, a form that holds where i = -1
let tv_loop = -ac1.v(out) / ac1.v(fb)
let i_loop = ac2.i(vloop)
let loop_gain = -(tv_loop * i_loop + 1 + i_loop) / (tv_loop * (1 + i_loop) + i_loop + 2)
let tv_local = -ac3.v(outd) / ac3.v(out)
let i_local = ac4.i(vlocal)
let local_gain = -(tv_local * i_local + 1 + i_local) / (tv_local * (1 + i_local) + i_local + 2)
let closed_gain = ac5.v(out)
wrdata loop.txt loop_gain
wrdata local.txt local_gain
wrdata closed.txt closed_gain

tran 1n 3.2u
wrdata step.txt v(out)
.endc
.end
