* phase_gen: non-overlapping phases with an early phi1 and an early end of phi2
.subckt phase_gen vdd vss clk_half phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e_b

xclk_inv clk_b clk_half vdd vss sg13g2_inv_1

* Every delay is a kit delay gate, four inverters whose nodes each switch
* within 0.35 ns at the slow corners. A node that crosses the next gate's
* threshold slowly, as an inverter charging a MIM does over 1 to 3 ns, cut
* ngspice's time step to nothing in the benches of the whole circuit.
* Delays below are from sizing/delay.py's tables.

* phi1 branch, started once phi2_b is high
xnand1 start1_b clk_half phi2_b vdd vss sg13g2_nand2_1
xstart1 start1 start1_b vdd vss sg13g2_inv_1
* gap, dlygate4sd1 into 5 fF: 0.09 ns at ff -40 C, 0.19 ns at ss 85 C
xgap1 early1 start1 vdd vss sg13g2_dlygate4sd1_1
* lead of phi1 over phi1e, two dlygate4sd3 into 5 and 10 fF
* 0.51 ns at ff -40 C, 1.09 ns at ss 85 C, and most of the gap
xlead1a mid1 early1 vdd vss sg13g2_dlygate4sd3_1
xlead1b late1 mid1 vdd vss sg13g2_dlygate4sd3_1

* phi1e rises with phi1 and falls with the early tap
xnand1e early1e_b early1 late1 vdd vss sg13g2_nand2_1
xdrv1e phi1e early1e_b vdd vss sg13g2_inv_4
xpre1e early1e early1e_b vdd vss sg13g2_inv_2
xdrv1e_b phi1e_b early1e vdd vss sg13g2_inv_4

* phi1 outputs
* inv_4 into 100 fF of switch gates: 0.17 ns at tt, 0.23 ns and 0.24 ns slew at ss -40 C
xpre1 late1_b late1 vdd vss sg13g2_inv_2
xdrv1 phi1 late1_b vdd vss sg13g2_inv_4
xdrv1_b phi1_b late1 vdd vss sg13g2_inv_4

* phi2 branch, the same chain started once phi1_b is high
xnand2 start2_b clk_b phi1_b vdd vss sg13g2_nand2_1
xstart2 start2 start2_b vdd vss sg13g2_inv_1
xgap2 early2 start2 vdd vss sg13g2_dlygate4sd1_1
xlead2a mid2 early2 vdd vss sg13g2_dlygate4sd3_1
xlead2b late2 mid2 vdd vss sg13g2_dlygate4sd3_1

* phi2 outputs
xpre2 late2_b late2 vdd vss sg13g2_inv_2
xdrv2 phi2 late2_b vdd vss sg13g2_inv_4
xdrv2_b phi2_b late2 vdd vss sg13g2_inv_4

* phi2e_b falls with phi2 and rises with the early tap, so the transfer
* switches open before the input-side and CMFB switches kick the summing nodes.
* It drives one NOR input, so the NAND needs no driver.
xnand2e phi2e_b early2 late2 vdd vss sg13g2_nand2_1
.ends phase_gen
