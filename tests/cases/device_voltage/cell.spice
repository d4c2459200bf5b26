* two-device cell for the device voltage extractor
.subckt pair vdd vss a b
Xn a g mid vss sg13_lv_nmos w=1u l=0.13u ng=1
Xp mid g b vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xc g vss cap_cmim w=5u l=5u
.ends pair
