* behavioural ab_stage: an inverting gain of 2 into 500 ohm, and 0.1 mA at 50 MHz into out only
* while out is above mid-supply, so that the follower held at 0.9 V rings and the one at 0.3 V does not.
* The switch is a tanh of 10 mV width, because a hard step stalls the copy that sits at mid-supply.
.subckt ab_stage in out vdd vddo vss vbn vbp vbm
ehalf half vss vdd vss 0.5
gout out half in half 5m
rout out half 2k
bring half out i = 0.05m * sin(2 * pi * 50e6 * time) * (1 + tanh((v(out) - v(half)) / 10m))
.ends ab_stage
