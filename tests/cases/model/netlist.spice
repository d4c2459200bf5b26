* two cells, each with MIM capacitors on int_p; only ota_core's count
.subckt ota_core vdd vss int_p int_n
X110 int_p vdd cap_cmim l=73u w=73u
X132 int_p vdd cap_cmim l=33u w=33u
X176 int_n vdd cap_cmim l=73u w=73u
Xother int_p vss cap_cmim l=10u w=10u
.ends ota_core
.subckt other vdd int_p
X1 int_p vdd cap_cmim l=50u w=50u
.ends other
