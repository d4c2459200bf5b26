* three fingers of one device, one turned round, a dummy, a pair of another length and a capacitor
.subckt pair vdd vss a b g
X0 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=0.5u pre_layout=0
X2 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=5p pd=9u as=400p ps=3m w=2u l=0.5u pre_layout=0
X4 b g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X5 b g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u
+ l=1u pre_layout=0
X6 a vdd cap_cmim l=10u w=10u
C0 a b 1.5f
.ends pair
