* behavioural line driver: an inverting gain of 2 into 500 ohm, and 0.1 mA at 50 MHz into out only
* while out is more than 0.1 V above mid-supply, so that the followers held at 0.9 V and above ring and
* those below do not; the swept copy rests at mid-supply, clear of the step
.subckt line_driver in out vddo vdd vddb vss trim[3] trim[2] trim[1] trim[0]
ehalf half vss vdd vss 0.5
gout out half in half 5m
rout out half 2k
bring half out i = 0.1m * sin(2 * pi * 50e6 * time) * u(v(out) - v(half) - 0.1)
.ends line_driver
