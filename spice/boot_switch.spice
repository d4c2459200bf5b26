* boot_switch: constant-VGS bootstrapped NMOS switch
.subckt boot_switch vdd vss a b on on_b

* main switch
* 1.5 kOhm um at vgs 0.95, ss -40 C, rising to 1.8 kOhm um at 1.04 V from body effect
Xsw a gate b vss sg13_lv_nmos w=16u l=0.13u ng=4

* bootstrap capacitor, charged to vdd while off
* 0.3 pF against about 30 fF on the gate, so VGS stays near 0.9 vdd
Xcb top bot cap_cmim w=14u l=14u

* charge phase, back to 1.0 V across the capacitor 0.6 ns after off at ss -40 C
Xbot bot on_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xchg vdd gate top top sg13_lv_pmos w=2u l=0.13u ng=1

* gate discharge, cascoded since the gate reaches vdd plus the input
* The cascode source is held at vdd while on, so its drain-source stays below vdd too.
* The lower device is weak against the cascode, so at switch-off mid stays near vdd less
* a threshold while the gate falls. The cascode then keeps under 1.55 V drain-source at
* 1.32 V, where equal devices gave 1.8 V, and the switch still opens within 0.4 ns.
Xdis1 gate vdd mid vss sg13_lv_nmos w=4u l=0.13u ng=1
Xdis2 mid on_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Xdis3 mid on_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* bootstrap phase, gate at 90% 0.3 ns after on at ss -40 C
Xtop top pgate gate top sg13_lv_pmos w=4u l=0.13u ng=1
Xin bot gate a vss sg13_lv_nmos w=4u l=0.13u ng=1

* PMOS gate follows the bottom plate while on, so its VGS is vdd and no more
Xpg1 pgate gate bot vss sg13_lv_nmos w=1u l=0.13u ng=1
Xpg2 pgate on bot vss sg13_lv_nmos w=1u l=0.13u ng=1
Xpg3 pgate on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends boot_switch
