line_driver follower with its trim register, I_Q at every trim code
* Each code's window ends as the next code's shift begins. The shifted bits reach the DAC only at
* the strobe, so the time point past the window that meas avg takes in still sees the same code.
.include $ROOT/build/size/miller.spice
.option klu
.param tclock=100n tedge=1n tsettle=1.5u twindow=1u tbegin=100n
.param tcycle={4 * tclock + tsettle + twindow} tstop={tbegin + 16 * tcycle} tmax={tclock / 2}
.func slot(code, bit) {code * tcycle + bit * tclock}
.csparam tbegin={tbegin} tcycle={tcycle} tclock={tclock} tsettle={tsettle} twindow={twindow}

.subckt trim_register clk sdi load rst_n trim3 trim2 trim1 trim0 sdo
* equal thresholds leave no unknown state between them, which a d_dff clock would not take as an edge
ainput [clk sdi load rst_n] [dclk dsdi dload drst_n] input
.model input adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
areset drst_n dreset inverter
.model inverter d_inverter

* shift chain, s3 shifted out
ashift0 dsdi dclk null dreset s0 null flop
ashift1 s0 dclk null dreset s1 null flop
ashift2 s1 dclk null dreset s2 null flop
ashift3 s2 dclk null dreset s3 null flop

* output register, reset to code 8
aout3 s3 dload dreset null t3 null flop
aout2 s2 dload null dreset t2 null flop
aout1 s1 dload null dreset t1 null flop
aout0 s0 dload null dreset t0 null flop
.model flop d_dff

aoutput [t3 t2 t1 t0 s3] [trim3 trim2 trim1 trim0 sdo] output
.model output dac_bridge(out_low=0 out_high={vdd})
.ends trim_register

xdut in out vddo vdd vddb 0 code3 code2 code1 code0 line_driver
xtrim clk sdi load rst_n code3 code2 code1 code0 sdo trim_register
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vddb vddb 0 {vdd}

* reset, then codes 0 to 15 shifted in msb first, each strobed half a clock period after its
* fourth rising edge
vrst rst_n 0 pwl(0 0 {tbegin / 2} 0 {tbegin / 2 + tedge} {vdd})
vclk clk 0 pwl(0 0
+ {0.5 * tclock} 0 {0.5 * tclock + tedge} {vdd} {tclock} {vdd} {tclock + tedge} 0
+ {1.5 * tclock} 0 {1.5 * tclock + tedge} {vdd} {2 * tclock} {vdd} {2 * tclock + tedge} 0
+ {2.5 * tclock} 0 {2.5 * tclock + tedge} {vdd} {3 * tclock} {vdd} {3 * tclock + tedge} 0
+ {3.5 * tclock} 0 {3.5 * tclock + tedge} {vdd} {4 * tclock} {vdd} {4 * tclock + tedge} 0
+ {tcycle} 0) r=0 td={tbegin}
vload load 0 pulse(0 {vdd} {tbegin + 4 * tclock} {tedge} {tedge} {tclock / 2} {tcycle})
vsdi sdi 0 pwl(0 0
+ {slot(1,3)} 0 {slot(1,3)+tedge} {vdd} {slot(1,4)} {vdd} {slot(1,4)+tedge} 0
+ {slot(2,2)} 0 {slot(2,2)+tedge} {vdd} {slot(2,3)} {vdd} {slot(2,3)+tedge} 0
+ {slot(3,2)} 0 {slot(3,2)+tedge} {vdd} {slot(3,4)} {vdd} {slot(3,4)+tedge} 0
+ {slot(4,1)} 0 {slot(4,1)+tedge} {vdd} {slot(4,2)} {vdd} {slot(4,2)+tedge} 0
+ {slot(5,1)} 0 {slot(5,1)+tedge} {vdd} {slot(5,2)} {vdd} {slot(5,2)+tedge} 0 {slot(5,3)} 0 {slot(5,3)+tedge} {vdd} {slot(5,4)} {vdd} {slot(5,4)+tedge} 0
+ {slot(6,1)} 0 {slot(6,1)+tedge} {vdd} {slot(6,3)} {vdd} {slot(6,3)+tedge} 0
+ {slot(7,1)} 0 {slot(7,1)+tedge} {vdd} {slot(7,4)} {vdd} {slot(7,4)+tedge} 0
+ {slot(8,0)} 0 {slot(8,0)+tedge} {vdd} {slot(8,1)} {vdd} {slot(8,1)+tedge} 0
+ {slot(9,0)} 0 {slot(9,0)+tedge} {vdd} {slot(9,1)} {vdd} {slot(9,1)+tedge} 0 {slot(9,3)} 0 {slot(9,3)+tedge} {vdd} {slot(9,4)} {vdd} {slot(9,4)+tedge} 0
+ {slot(10,0)} 0 {slot(10,0)+tedge} {vdd} {slot(10,1)} {vdd} {slot(10,1)+tedge} 0 {slot(10,2)} 0 {slot(10,2)+tedge} {vdd} {slot(10,3)} {vdd} {slot(10,3)+tedge} 0
+ {slot(11,0)} 0 {slot(11,0)+tedge} {vdd} {slot(11,1)} {vdd} {slot(11,1)+tedge} 0 {slot(11,2)} 0 {slot(11,2)+tedge} {vdd} {slot(11,4)} {vdd} {slot(11,4)+tedge} 0
+ {slot(12,0)} 0 {slot(12,0)+tedge} {vdd} {slot(12,2)} {vdd} {slot(12,2)+tedge} 0
+ {slot(13,0)} 0 {slot(13,0)+tedge} {vdd} {slot(13,2)} {vdd} {slot(13,2)+tedge} 0 {slot(13,3)} 0 {slot(13,3)+tedge} {vdd} {slot(13,4)} {vdd} {slot(13,4)+tedge} 0
+ {slot(14,0)} 0 {slot(14,0)+tedge} {vdd} {slot(14,3)} {vdd} {slot(14,3)+tedge} 0
+ {slot(15,0)} 0 {slot(15,0)+tedge} {vdd} {slot(15,4)} {vdd} {slot(15,4)+tedge} 0
+ ) td={tbegin}

* first stage of the quiescent bench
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

.tran {tmax} {tstop} 0 {tmax}

.control
set num_threads=1
run
echo "# code iq_ua" > trim.txt
let code = 0
while code < 16
  let start = tbegin + code * tcycle + 4 * tclock + tsettle
  let stop = start + twindow
  meas tran iq avg i(vddo) from=$&start to=$&stop
  let iq_ua = -iq * 1e6
  echo "$&code $&iq_ua" >> trim.txt
  let code = code + 1
end
.endc
.end
