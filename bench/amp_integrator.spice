* vetfold and the integrator around it with the next stage's load, shared by
* top_circuit.spice, integrator.sp and cal_decision.sp
* The deck gives the supplies, ibias, the logic's lines and the input network.

* amplifier top
xdut vdd vss ibias clk_half cmp_clk sump sumn outp outn vcm_in
+ phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e_b
+ trim5 trim4 trim3 trim2 trim1 trim0 trim_half cal_en int_reset cmp_q vetfold

* integrator
xint vdd vss vinp vinn vin_cm sump sumn outp outn vcm_in cal_en
+ phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e_b integrator

* 1 pF load of the next stage
xload_p outp vss cap_cmim w=25.77u l=25.77u
xload_n outn vss cap_cmim w=25.77u l=25.77u
