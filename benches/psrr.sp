line_driver follower at mid-supply, supply rejection with the ripple on vdd, vddo and vddb together
.include $ROOT/build/size/miller.spice
xdut in out vddo vdd vddb 0 code3 code2 code1 code0 line_driver

* ripple of 1 V for the ac run and of 10 mV at 10 kHz for the transient
vdd vdd 0 dc {vdd} ac 1 sin({vdd} 10m 10k)
vddo vddo 0 dc {vdd} ac 1 sin({vdd} 10m 10k)
vddb vddb 0 dc {vdd} ac 1 sin({vdd} 10m 10k)

* trim code 8, the high bit taken from vdd so that it rides the ripple as a supply pin does
vcode3 code3 vdd 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* first stage as in the quiescent bench. The mid-supply source stays clean, because it stands
* for the signal ground of the system and not for a supply.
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

.option reltol=1e-5 klu

.control
set num_threads=1

* ripple over output
ac dec 20 10 100meg
let psrr = db(v(vdd) / v(out))
meas ac psrr_1k_db find psrr at=1k
meas ac psrr_db find psrr at=10k
meas ac psrr_100k_db find psrr at=100k
wrdata psrr_ac.txt psrr

* the same ratio from the 10 kHz lines of a transient, read over its third period
tran 50n 300u 0 50n
fourier 10k v(vdd) v(out)
let psrr_tran_db = 20 * log10(fourier11[1][1] / fourier12[1][1])
echo "psrr_tran_db = $&psrr_tran_db"
.endc
.end
