* the same subcircuit with distinct names
.subckt clean DUMP AVDD VSS
XL DUMP dmp dmp_b AVDD VSS shifter
R1 dmp VSS 1k
.ends clean
