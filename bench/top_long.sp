* vetfold top: power-up, calibration with the logic, zero input, 16 cycles of a sampled sine
.include bench/cal_logic.spice
.include spice/ota.spice
.include spice/vetfold.spice
.include spice/integrator.spice
.include bench/top_circuit.spice

* Full scale during calibration, zero for the release and the 8 offset
* cycles, then one period of 0.175 V cos(2 pi (k + 0.5)/16), which integrates
* to +-0.45 V.
vid vid_src 0 pwl(
+ 0 0 6.000u 0 6.001u 1 10.300u 1
+ 10.301u 0 12.300u 0 12.301u 0.1716 12.500u 0.1716
+ 12.501u 0.1455 12.700u 0.1455 12.701u 0.0972 12.900u 0.0972
+ 12.901u 0.0341 13.100u 0.0341 13.101u -0.0341 13.300u -0.0341
+ 13.301u -0.0972 13.500u -0.0972 13.501u -0.1455 13.700u -0.1455
+ 13.701u -0.1716 13.900u -0.1716 13.901u -0.1716 14.100u -0.1716
+ 14.101u -0.1455 14.300u -0.1455 14.301u -0.0972 14.500u -0.0972
+ 14.501u -0.0341 14.700u -0.0341 14.701u 0.0341 14.900u 0.0341
+ 14.901u 0.0972 15.100u 0.0972 15.101u 0.1455 15.300u 0.1455
+ 15.301u 0.1716 15.500u 0.1716 15.501u 0)

* supply for the control section
.csparam vdd_half = {vdd/2}
.csparam vdd_cs = {vdd}

.control
set num_threads=1
* ngspice's own trtol of 1 for circuits with XSPICE devices. xtrtol 3 took a third off the run,
* but stopped with a time step too small at ss_m40C_1v08 once the drawn core was in.
save outp outn vinp vinn cal_en cal_done phi1 phi2 trim5 trim4 trim3 trim2 trim1 trim0 trim_half vsupply#branch
tran 1n 15.7u
let vod = v(outp) - v(outn)
let vid = v(vinp) - v(vinn)

* calibration length
meas tran t_en when v(cal_en)=$&vdd_half rise=1
meas tran t_done when v(cal_done)=$&vdd_half rise=1
let cal_clocks = (t_done - t_en) / 100n
echo "cal_clocks = $&cal_clocks"

* supply power over calibration and integration
meas tran i_supply avg vsupply#branch from=5.95u to=15.6u
let power_mw = -i_supply * vdd_cs * 1000
echo "power_mw = $&power_mw"

set wr_singlescale
set wr_vecnames
wrdata top.txt vod vid cal_en cal_done phi1 phi2 trim5 trim4 trim3 trim2 trim1 trim0 trim_half
.endc
.end
