line_driver into 500 ohm, output limits, and followers held near each limit, kicked and probed
.include $ROOT/build/size/miller.spice
.model clamp d is=1e-15
.param kick=200u
* one mismatch sample at ff, -40 C, 1.26 V with res_bcs lost its transient op in the resistor
* chain's internal nodes; 1e12 ohm from every node to ground clears it and moves no figure
.option klu rshunt=1e12

* every copy at trim code 8
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* dc transfer
xdc indc outdc vdd vdd vdd 0 vdd 0 0 0 line_driver
vin indc 0 {vdd/2}
rloaddc outdc mid 500

* follower held at level with the first stage of the quiescent bench, and 0.62 pC into out at 20 ns
.subckt held drive out vdd mid level=0.3
xdut in drive vdd vdd vdd 0 vdd 0 0 0 line_driver
vref ref 0 {level}
bota 0 in i = 5u * tanh(100u * (v(out) - v(ref)) / 5u)
rota in mid 1meg
dtop in vdd clamp
dbottom 0 in clamp
ccomp in miller {cc}
rcomp miller out {rc}
rload out mid 500
cload out mid 50p
ikick 0 out pulse(0 {kick} 20n 0.1n 0.1n 3n 1)
.ends held

* followers near the sink and source limits; each probe breaks every loop at the line driver's out pin
xhold200 drive200 out200 vdd mid held level=0.2
vprobe200 drive200 out200 dc 0 ac 0
iprobe200 0 out200 dc 0 ac 0
xhold300 drive300 out300 vdd mid held level=0.3
vprobe300 drive300 out300 dc 0 ac 0
iprobe300 0 out300 dc 0 ac 0
xhold950 drive950 out950 vdd mid held level=0.95
vprobe950 drive950 out950 dc 0 ac 0
iprobe950 0 out950 dc 0 ac 0
xhold1000 drive1000 out1000 vdd mid held level=1.0
vprobe1000 drive1000 out1000 dc 0 ac 0
iprobe1000 0 out1000 dc 0 ac 0

.control
set num_threads=1
set levels = ( 200 300 950 1000 )
save outdc
foreach level $levels
    save out{$level} drive{$level} i(vprobe{$level})
end

* input swept from rail to rail at the corner's supply
let top = @vdd[dc]
dc vin 0 $&top 10m
let out_low_v = vecmin(v(outdc))
let out_high_v = vecmax(v(outdc))
echo "out_low_v = $&out_low_v"
echo "out_high_v = $&out_high_v"

* held levels
op
foreach level $levels
    let held = v(out{$level})
    echo "held_{$level}_v = $&held"
    let held_{$level} = held
end

* Tian's probe in every follower at once, since they share only ideal sources
foreach level $levels
    alter vprobe{$level} ac = 1
end
ac dec 100 10 1g
foreach level $levels
    alter vprobe{$level} ac = 0
    alter iprobe{$level} ac = 1
end
ac dec 100 10 1g

* T = -(Tv i + 1 + i) / (Tv (1 + i) + i + 2) with Tv = -v(drive)/v(out) under voltage injection
* and i the probe current under current injection, as in the stage loop bench
foreach level $levels
    let tv = -ac1.v(drive{$level}) / ac1.v(out{$level})
    let i = ac2.i(vprobe{$level})
    let loop_gain = -(tv * i + 1 + i) / (tv * (1 + i) + i + 2)
    wrdata gain_{$level}.txt loop_gain
end

* at most 0.2 ns a step, 100 points a period of a ring near 50 MHz, to 1.5 us after the pulse; each
* output is written as its move from the held level, because wrdata keeps nine digits
tran 0.2n 1.52u 0 0.2n
foreach level $levels
    let move = v(out{$level}) - op1.held_{$level}
    wrdata kick_{$level}.txt move
end
.endc
.end
