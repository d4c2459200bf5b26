* cell with a device the extractor does not know
.subckt pair vdd vss a b
R1 a b 1k
.ends pair
