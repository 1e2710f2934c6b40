line_driver follower at 50 pF without a load resistor, loop gain by Tian's probe, the closed-loop gain and a closed-loop step
.include $ROOT/build/size/miller.spice
.option klu

xdut in outd vddo vdd vddb 0 code3 code2 code1 code0 line_driver
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vddb vddb 0 {vdd}

* trim code 8
vcode3 code3 0 {vdd}
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* first stage as in the quiescent bench, fed with fb - ref because the stage inverts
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
* loop at the line driver's output pin, the Miller loop included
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

* T = -(Tv i + 1 + i) / (Tv (1 + i) + i + 2) as in the stage loop bench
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
