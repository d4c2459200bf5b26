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
+ 0 0 7.000u 0 7.001u 1 11.300u 1
+ 11.301u 0 13.300u 0 13.301u 0.1716 13.500u 0.1716
+ 13.501u 0.1455 13.700u 0.1455 13.701u 0.0972 13.900u 0.0972
+ 13.901u 0.0341 14.100u 0.0341 14.101u -0.0341 14.300u -0.0341
+ 14.301u -0.0972 14.500u -0.0972 14.501u -0.1455 14.700u -0.1455
+ 14.701u -0.1716 14.900u -0.1716 14.901u -0.1716 15.100u -0.1716
+ 15.101u -0.1455 15.300u -0.1455 15.301u -0.0972 15.500u -0.0972
+ 15.501u -0.0341 15.700u -0.0341 15.701u 0.0341 15.900u 0.0341
+ 15.901u 0.0972 16.100u 0.0972 16.101u 0.1455 16.300u 0.1455
+ 16.301u 0.1716 16.500u 0.1716 16.501u 0)

* supply for the control section
.csparam vdd_half = {vdd/2}
.csparam vdd_cs = {vdd}

.control
set num_threads=1
* largest step 2 ns, with the tolerances of top_circuit.spice
save outp outn vinp vinn cal_en cal_done phi1 phi2 trim5 trim4 trim3 trim2 trim1 trim0 trim_half vsupply#branch
tran 1n 16.7u 0 2n
let vod = v(outp) - v(outn)
let vid = v(vinp) - v(vinn)

* calibration length
meas tran t_en when v(cal_en)=$&vdd_half rise=1
meas tran t_done when v(cal_done)=$&vdd_half rise=1
let cal_clocks = (t_done - t_en) / 100n
echo "cal_clocks = $&cal_clocks"

* supply power over calibration and integration
meas tran i_supply avg vsupply#branch from=6.95u to=16.6u
let power_mw = -i_supply * vdd_cs * 1000
echo "power_mw = $&power_mw"

set wr_singlescale
set wr_vecnames
wrdata top.txt vod vid cal_en cal_done phi1 phi2 trim5 trim4 trim3 trim2 trim1 trim0 trim_half
.endc
.end
