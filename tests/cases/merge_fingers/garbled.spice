* a width that is no number
.subckt pair a g vss
X0 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2x l=0.5u pre_layout=0
.ends pair
