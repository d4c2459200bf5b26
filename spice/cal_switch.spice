* cal_switch: input short to vcm_in and integrator reset
.subckt cal_switch vdd vss inp inn outp outn vcm_in cal_en int_reset

* gate drive
xcal_inv cal_en_b cal_en vdd vss sg13g2_inv_1
xrst_inv int_reset_b int_reset vdd vss sg13g2_inv_1

* input short, separate devices for matched injection
* vcm_in sits near 0.63 V at ss -40 C, where 10 um gave 3.6 kOhm. Through Ci
* that slowed each trial's development and let the reset's kick hold the
* summing nodes apart for 50 ns, which recharged VA. 40 um give 0.9 kOhm.
Xshort_p inp cal_en_b vcm_in vdd sg13_lv_pmos w=40u l=0.13u ng=8
Xshort_n inn cal_en_b vcm_in vdd sg13_lv_pmos w=40u l=0.13u ng=8

* output short
xreset vdd vss outp outn int_reset int_reset_b boot_switch
.ends cal_switch
