* stand-in for line_driver whose output follows its supplies by known amounts: 2e-3 of vddo,
* 1e-3 of vddb and of the high trim bit, and 1e-2 of vdd through a high pass at 10 kHz. The output
* is stiff, so the loop and the load of the bench leave these amounts as they are.
.subckt line_driver in out vddo vdd vddb vss trim3 trim2 trim1 trim0
cpass vdd pass 1.5915494n
rpass pass vss 10k
bout out vss v = {vdd/2} + 2m * (v(vddo, vss) - {vdd}) + 1m * (v(vddb, vss) - {vdd})
+ + 1m * (v(trim3, vss) - {vdd}) + 10m * v(pass, vss)
.ends
