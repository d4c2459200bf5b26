* vetfold with its logic and the integrator around it, shared by the top benches
* The deck defines the differential input source vid_src (volts, node vid_src to 0).

* These runs use reltol 1e-3, which halves their time. At tt_27C_1v20 against
* 1e-4 the trim code was the same and the offsets moved by under 1 uV.
* gmin 1e-10 in place of 1e-12: two runs at ss_m40C_1v08 stopped with a time step
* too small 1.7 ns after a clock edge, and went through with it.
* xtrtol 7 gives the analog devices ngspice's own trtol, which it cuts to 1
* for a circuit with XSPICE devices. With the decks' largest step of 2 ns this
* halves a run, and the trim codes and offsets of the four corners stay within
* 2 uV (Design notes). It needs a phase generator whose nodes switch fast
* (row phase_node_transition): slowly ramping delay nodes stopped runs.
.options reltol=1e-3 gmin=1e-10 xtrtol=7

* supply, ramped while rst_n is low
vsupply vdd_src 0 pwl(0 0 1u {vdd})
rsupply vdd_src vdd 0.1
* On-chip decoupling of the stage's supply. With the 0.1 Ohm source alone
* every switching current moved vdd, and runs stopped with a time step too
* small at node vdd (Design notes).
cdec vdd 0 100p
vground vss 0 0

* 20 uA reference into ibias
ibias vdd ibias 20u

* 10 MHz clock and reset
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 1u 0 1.001u {vdd})
rrst rst_src rst_n 100

* logic, outputs through kit buffers
xlogic vdd vss clk rst_n cmp_q trim5 trim4 trim3 trim2 trim1 trim0 trim_half
+ cal_en int_reset cmp_clk clk_half cal_done cal_logic

* amplifier, integrator and load
.include bench/amp_integrator.spice

* input around mid-supply through 50 Ohm, as the previous stage drives it
vcm_src cm_src 0 {vdd/2}
rcm cm_src vin_cm 50
einp vinp_src cm_src vid_src 0 0.5
einn vinn_src cm_src vid_src 0 -0.5
rinp vinp_src vinp 50
rinn vinn_src vinn 50
