line_driver start-up from supply ramps of 1 us and 1 ms
* two followers as in the quiescent bench, one for each ramp; every supply, the trim bit of code 8
* and the mid-supply reference ride the ramp. The dc value of each source is the full supply, so the
* op gives the quiescent figure while the transient starts from 0 V.
.include $ROOT/build/size/miller.spice
* the 1 us ramp lost its time step at the first stage's clamp, with trapezoidal steps at ss,
* -40 C, 1.14 V with res_wcs and with gear at ff, -40 C, 1.26 V with res_bcs; 1 kohm in the clamp,
* 5 mV at the first stage's limit, and gear clear both
.model clamp d is=1e-15 rs=1k
.option klu method=gear
.param tfast=1u tslow=1m

xfast infast outfast vddofast vddfast vddbfast 0 code3fast 0 0 0 line_driver
vddfast vddfast 0 dc {vdd} pwl(0 0 {tfast} {vdd})
vddofast vddofast 0 dc {vdd} pwl(0 0 {tfast} {vdd})
vddbfast vddbfast 0 dc {vdd} pwl(0 0 {tfast} {vdd})
vcodefast code3fast 0 dc {vdd} pwl(0 0 {tfast} {vdd})
bmidfast midfast 0 v = 0.5 * v(vddbfast)
botafast 0 infast i = 5u * tanh(100u * (v(outfast) - v(midfast)) / 5u)
rotafast infast midfast 1meg
dtopfast infast vddfast clamp
dbottomfast 0 infast clamp
ccompfast infast millerfast {cc}
rcompfast millerfast outfast {rc}
rloadfast outfast midfast 500
cloadfast outfast midfast 50p

xslow inslow outslow vddoslow vddslow vddbslow 0 code3slow 0 0 0 line_driver
vddslow vddslow 0 dc {vdd} pwl(0 0 {tslow} {vdd})
vddoslow vddoslow 0 dc {vdd} pwl(0 0 {tslow} {vdd})
vddbslow vddbslow 0 dc {vdd} pwl(0 0 {tslow} {vdd})
vcodeslow code3slow 0 dc {vdd} pwl(0 0 {tslow} {vdd})
bmidslow midslow 0 v = 0.5 * v(vddbslow)
botaslow 0 inslow i = 5u * tanh(100u * (v(outslow) - v(midslow)) / 5u)
rotaslow inslow midslow 1meg
dtopslow inslow vddslow clamp
dbottomslow 0 inslow clamp
ccompslow inslow millerslow {cc}
rcompslow millerslow outslow {rc}
rloadslow outslow midslow 500
cloadslow outslow midslow 50p

.control
set num_threads=1
op
let iq_quiescent_ua = -i(vddofast) * 1e6
echo "iq_quiescent_ua = $&iq_quiescent_ua"

* 300 us past the slow ramp, at most 0.5 us a step
tran 0.1u 1.3m 0 0.5u
let iq_fast = -i(vddofast) * 1e6
let iq_slow = -i(vddoslow) * 1e6
set wr_singlescale
wrdata startup.txt iq_fast iq_slow
echo "ramp_fast_us = 1"
echo "ramp_slow_us = 1000"
.endc
.end
