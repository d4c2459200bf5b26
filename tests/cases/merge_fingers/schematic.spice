* schematic of the pair in fingers.spice: XA is the three fingers turned round,
* XB and XC could both be the long pair, so neither name is taken
.subckt pair vdd vss a b g
XA vss g a vss sg13_lv_nmos w=6u l=0.5u ng=3
XB b g vss vss sg13_lv_nmos w=4u l=1u ng=2
XC b g vss vss sg13_lv_nmos w=4u l=1u ng=2
.ends pair
