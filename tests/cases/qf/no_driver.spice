* a netlist that holds no line_driver, so every deck of the qf bench fails in ngspice
.subckt other in out
r1 in out 1k
.ends other
