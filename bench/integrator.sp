* vetfold integrator: one 1 V output step, settling within the transfer phase
.include spice/ota.spice
.include spice/vetfold.spice
.include spice/integrator.spice

* supply, ramped
vsupply vdd_src 0 pwl(0 0 1u {vdd})
rsupply vdd_src vdd 0.1
* On-chip decoupling of the stage's supply. With the 0.1 Ohm source alone
* every switching current moved vdd, and runs stopped with a time step too
* small at node vdd (Design notes).
cdec vdd 0 100p
vground vss 0 0
ibias vdd ibias 20u

* controls through kit buffers, as the logic drives them
vclkh clkh_src 0 pulse(0 {vdd} 1.05u 1n 1n 99n 200n)
rclkh clkh_src clkh_in 100
xbclkh clk_half clkh_in vdd vss sg13g2_buf_4
vrst rst_src 0 pwl(0 0 1u {vdd} 4.85u {vdd} 4.851u 0)
rrst rst_src rst_in 100
xbrst int_reset rst_in vdd vss sg13g2_buf_4
xbcal cal_en vss vdd vss sg13g2_buf_4
xbcmp cmp_clk vss vdd vss sg13g2_buf_4
xbt5 trim5 vdd vdd vss sg13g2_buf_4
xbt4 trim4 vss vdd vss sg13g2_buf_4
xbt3 trim3 vss vdd vss sg13g2_buf_4
xbt2 trim2 vss vdd vss sg13g2_buf_4
xbt1 trim1 vss vdd vss sg13g2_buf_4
xbt0 trim0 vss vdd vss sg13g2_buf_4
xbth trim_half vdd vdd vss sg13g2_buf_4

* amplifier, integrator and load
.include bench/amp_integrator.spice

* After the reset one sample of -0.5 V and one of +1 V, so the output
* steps from -0.5 to +0.5 V. Changes fall mid-phase.
vid vid_src 0 pwl(0 0 5.0u 0 5.001u -0.5 5.2u -0.5 5.201u 1 5.4u 1 5.401u 0)
vcm_src cm_src 0 {vdd/2}
rcm cm_src vin_cm 50
einp vinp_src cm_src vid_src 0 0.5
einn vinn_src cm_src vid_src 0 -0.5
rinp vinp_src vinp 50
rinn vinn_src vinn 50

* reltol 1e-3 in place of the configuration's 1e-4, which takes 40% off a run and
* moved settling by under 0.1 ns. The step stays at 1 ns: the third peak of
* the ring sits near the 0.1% band at ff_m40C_1v32, and a 2 ns step read it
* 0.6 mV higher, 44 ns in place of 35 ns. chgtol 1e-15 in place of ngspice's
* 1e-14: with the shorted bottom plates, runs stopped with a time step too
* small at node vdd, at tt_27C_1v20 and ff_m40C_1v32 (Design notes).
.options reltol=1e-3 chgtol=1e-15

.control
set num_threads=1
save outp outn phi1 phi2
tran 1n 5.5u
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata integrator.txt vod phi1 phi2
.endc
.end
