* behavioural line driver: an inverting gain of 2 into 500 ohm, and 0.1 mA at 50 MHz into out only
* while out is above mid-supply, so that the follower held at 0.9 V rings and the one at 0.3 V does not
.subckt line_driver in out vddo vdd vddb vss trim[3] trim[2] trim[1] trim[0]
ehalf half vss vdd vss 0.5
gout out half in half 5m
rout out half 2k
bring half out i = 0.1m * sin(2 * pi * 50e6 * time) * u(v(out) - v(half))
.ends line_driver
