ideal source, 400 mVpp at 10 kHz with HD2 at -60 dB and HD3 at -70 dB
* sums of sine sources around mid-supply, no transistors; the test appends the thd bench's own
* .option and .control lines. scale moves every frequency together.
.param scale=1
vmid mid 0 0.6
vfirst first mid sin(0 0.2 {10k * scale})
vsecond second first sin(0 200u {20k * scale})
vthird out second sin(0 63.2456u {30k * scale})
rload out mid 500
