* phase_gen: non-overlapping phases with an early phi1 and an early end of phi2
.subckt phase_gen vdd vss clk_half phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e_b

xclk_inv clk_b clk_half vdd vss sg13g2_inv_1

* phi1 branch, started once phi2_b is high
* Each delay node is an inv_1 on a MIM load and is squared up by the next inv_1.
* inv_1 into 150 fF, 300 ps input slew: 0.48 ns at tt, 0.34 ns at ff -40 C, 0.72 ns at ss 85 C
xnand1 start1_b clk_half phi2_b vdd vss sg13g2_nand2_1
xgap1 slow1 start1_b vdd vss sg13g2_inv_1
xcgap1 slow1 vss cap_cmim w=10u l=10u
xgap1i early1_b slow1 vdd vss sg13g2_inv_1
xgap1ii early1 early1_b vdd vss sg13g2_inv_1

* lead of phi1 over phi1e, two stages of inv_1 into 300 fF
* 0.8 ns each at tt, 0.58 ns at ff -40 C, 1.3 ns at ss 85 C, plus 0.15 to 0.3 ns to square the edge
xlead1a slow1a early1 vdd vss sg13g2_inv_1
xclead1a slow1a vss cap_cmim w=14u l=14u
xlead1ai mid1 slow1a vdd vss sg13g2_inv_1
xlead1b slow1b mid1 vdd vss sg13g2_inv_1
xclead1b slow1b vss cap_cmim w=14u l=14u
xlead1bi late1 slow1b vdd vss sg13g2_inv_1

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
xgap2 slow2 start2_b vdd vss sg13g2_inv_1
xcgap2 slow2 vss cap_cmim w=10u l=10u
xgap2i early2_b slow2 vdd vss sg13g2_inv_1
xgap2ii early2 early2_b vdd vss sg13g2_inv_1
xlead2a slow2a early2 vdd vss sg13g2_inv_1
xclead2a slow2a vss cap_cmim w=14u l=14u
xlead2ai mid2 slow2a vdd vss sg13g2_inv_1
xlead2b slow2b mid2 vdd vss sg13g2_inv_1
xclead2b slow2b vss cap_cmim w=14u l=14u
xlead2bi late2 slow2b vdd vss sg13g2_inv_1

* phi2 outputs
xpre2 late2_b late2 vdd vss sg13g2_inv_2
xdrv2 phi2 late2_b vdd vss sg13g2_inv_4
xdrv2_b phi2_b late2 vdd vss sg13g2_inv_4

* phi2e_b falls with phi2 and rises with the early tap, so the transfer
* switches open before the input-side and CMFB switches kick the summing nodes.
* It drives one NOR input, so the NAND needs no driver.
xnand2e phi2e_b early2 late2 vdd vss sg13g2_nand2_1
.ends phase_gen
