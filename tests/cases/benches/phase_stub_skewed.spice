* phase_gen stand-in whose phi1_b falls 1 ns before phi1 rises, edges of 0.1 ns
.subckt phase_gen vdd vss clk_half phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e_b
vphi1 phi1 0 pulse(0 {vdd} PHI1_RISEn 0.1n 0.1n PHI1_WIDTHn 200n)
vphi1e phi1e 0 pulse(0 {vdd} PHI1_RISEn 0.1n 0.1n PHI1E_WIDTHn 200n)
vphi2 phi2 0 pulse(0 {vdd} PHI2_RISEn 0.1n 0.1n PHI2_WIDTHn 200n)
vphi1_b phi1_b 0 pulse({vdd} 0 PHI1B_FALLn 0.1n 0.1n PHI1B_WIDTHn 200n)
ephi1e_b phi1e_b 0 vol='{vdd} - v(phi1e)'
ephi2_b phi2_b 0 vol='{vdd} - v(phi2)'
vphi2e_b phi2e_b 0 pulse({vdd} 0 PHI2_RISEn 0.1n 0.1n PHI2E_WIDTHn 200n)
* 120 uW at 1.2 V
rsupply vdd vss 12k
.ends phase_gen
