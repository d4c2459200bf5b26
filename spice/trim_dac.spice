* trim_dac: binary PMOS current sources steered into the splitter sources
.subckt trim_dac vdd vss ib_dac code5 code4 code3 code2 code1 code0 trim_half trim_p trim_n

* mirror diode, eight units for the 15 uA of the bias block
* unit 1.875 uA on 1 um by 2 um, gm/ID 7.2 at ss -40 C (id_w 1.9 A/m at vsg 0.69 V), so its noise stays low
* Each source of n units is one device of n unit fingers, which leaves 64 fewer devices to evaluate.
* The kit's VT and mobility mismatch scale as 1/sqrt(area), so its current spread is that of n
* separate units. sizing/dac_mismatch.py gives 0.91 to 1.14 times it for n = 1 to 32 over 200
* samples at tt, where the 95 % sampling interval is 0.87 to 1.15.
Xdiode ib_dac ib_dac vdd vdd sg13_lv_pmos w=8u l=2u ng=8

* complements of the code
xinv5 code5_b code5 vdd vss sg13g2_inv_1
xinv4 code4_b code4 vdd vss sg13g2_inv_1
xinv3 code3_b code3 vdd vss sg13g2_inv_1
xinv2 code2_b code2 vdd vss sg13g2_inv_1
xinv1 code1_b code1 vdd vss sg13g2_inv_1
xinv0 code0_b code0 vdd vss sg13g2_inv_1
xinv_half trim_half_b trim_half vdd vss sg13g2_inv_1

* bit 5, 32 units
Xu5 node5 ib_dac vdd vdd sg13_lv_pmos w=32u l=2u ng=32
* 1 um of switch a unit keeps the source node near 0.59 V at ss -40 C (id_w 1.9 A/m at vsg 0.59 V), so every source keeps 0.49 V across it
Xsp5 trim_p code5_b node5 node5 sg13_lv_pmos w=32u l=0.13u ng=8
Xsn5 trim_n code5 node5 node5 sg13_lv_pmos w=32u l=0.13u ng=8

* bit 4, 16 units
Xu4 node4 ib_dac vdd vdd sg13_lv_pmos w=16u l=2u ng=16
Xsp4 trim_p code4_b node4 node4 sg13_lv_pmos w=16u l=0.13u ng=4
Xsn4 trim_n code4 node4 node4 sg13_lv_pmos w=16u l=0.13u ng=4

* bit 3, 8 units
Xu3 node3 ib_dac vdd vdd sg13_lv_pmos w=8u l=2u ng=8
Xsp3 trim_p code3_b node3 node3 sg13_lv_pmos w=8u l=0.13u ng=2
Xsn3 trim_n code3 node3 node3 sg13_lv_pmos w=8u l=0.13u ng=2

* bit 2, 4 units
Xu2 node2 ib_dac vdd vdd sg13_lv_pmos w=4u l=2u ng=4
Xsp2 trim_p code2_b node2 node2 sg13_lv_pmos w=4u l=0.13u ng=1
Xsn2 trim_n code2 node2 node2 sg13_lv_pmos w=4u l=0.13u ng=1

* bit 1, 2 units
Xu1 node1 ib_dac vdd vdd sg13_lv_pmos w=2u l=2u ng=2
Xsp1 trim_p code1_b node1 node1 sg13_lv_pmos w=2u l=0.13u ng=1
Xsn1 trim_n code1 node1 node1 sg13_lv_pmos w=2u l=0.13u ng=1

* bit 0, 1 unit
Xu0 node0 ib_dac vdd vdd sg13_lv_pmos w=1u l=2u ng=1
Xsp0 trim_p code0_b node0 node0 sg13_lv_pmos w=1u l=0.13u ng=1
Xsn0 trim_n code0 node0 node0 sg13_lv_pmos w=1u l=0.13u ng=1

* extra unit as two halves
* One half always flows into trim_n. The other joins it while trim_half is high and goes to trim_p while low,
* so the difference moves by one unit and the sum stays at 64 units.
* Each half is two units in series, because a unit of half the width gives 8% too much from narrow-width effects.
Xhalf_fixed_a fixed_mid ib_dac vdd vdd sg13_lv_pmos w=1u l=2u ng=1
Xhalf_fixed_b trim_n ib_dac fixed_mid vdd sg13_lv_pmos w=1u l=2u ng=1
Xhalf_a half_mid ib_dac vdd vdd sg13_lv_pmos w=1u l=2u ng=1
Xhalf_b nodeh ib_dac half_mid vdd sg13_lv_pmos w=1u l=2u ng=1
Xshp trim_p trim_half nodeh nodeh sg13_lv_pmos w=0.5u l=0.13u ng=1
Xshn trim_n trim_half_b nodeh nodeh sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends trim_dac
