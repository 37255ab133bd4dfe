* a subcircuit in which a shifter's output and its own input differ only in case
.subckt clash DUMP AVDD VSS
XL DUMP dump dump_b AVDD VSS shifter
.ends clash
