line_driver follower at fast_cold, quiescent current with a source of dvbn in series with VBN
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.temp -40
.include line_driver.spice

xdut in out vddo vdd vdd 0 vdd 0 0 0 line_driver
vdd vdd 0 1.2
vddo vddo 0 1.2

* the stage inverts, so the first stage feeds out - mid into the input node
vmid mid 0 0.6
bota 0 in i = 5u * tanh(100u * (v(out) - v(mid)) / 5u)
rota in mid 1meg
dhigh in vdd dclamp
dlow 0 in dclamp
.model dclamp d is=1e-15
rload out mid 500

.control
set num_threads=1
op
let iq_out = -i(vddo)
let vbn_stage = v(xdut.vbns)
echo "follower_iq = $&iq_out"
echo "follower_vbn = $&vbn_stage"
.endc
.end
