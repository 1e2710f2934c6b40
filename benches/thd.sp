line_driver follower, closed-loop THD at 400 mVpp and 10 kHz
.include $ROOT/build/size/miller.spice
.param ilimit=5u
xdut in out vddo vdd vddb 0 code3 code2 code1 code0 line_driver
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vddb vddb 0 {vdd}

* trim code 8
vcode3 code3 0 {vdd}
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* first stage as in the quiescent bench, fed with out - ref
.model clamp d is=1e-15
vmid mid 0 {vdd/2}
vref ref mid sin(0 0.2 10k)
bota 0 in i = {ilimit} * tanh(100u * (v(out) - v(ref)) / {ilimit})
rota in mid 1meg
dtop in vdd clamp
dbottom 0 in clamp
ccomp in miller {cc}
rcomp miller out {rc}
rload out mid 500
cload out mid 50p

.option reltol=1e-5 klu

.control
set num_threads=1

* 2^13 samples over 4 periods after 2 periods of settling, the sample step also the maximum step
tran 48.828125n 599.951171875u 200u 48.828125n

* fourier runs before linearize, because linearize makes its own plot current. It reads the last
* period and leaves its THD in percent in thd11.
set fourgridsize=4096
fourier 10k v(out)
let thd_pct = thd11
echo "thd_pct = $&thd_pct" > fourier.txt

linearize v(out)
wrdata wave.txt v(out)
.endc
.end
