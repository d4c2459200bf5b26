* vetfold top: power-up, calibration with the logic, zero input, four steps
.include bench/cal_logic.spice
.include spice/ota.spice
.include spice/vetfold.spice
.include spice/integrator.spice
.include bench/top_circuit.spice

* Full scale during calibration, so charge moved by the input would show as
* offset. Zero for the release and the 8 offset cycles after cal_done, then
* -0.25, -0.25, +0.5 and +0.5 V. Each change falls mid-phase, 50 ns after a
* clk_half edge.
vid vid_src 0 pwl(
+ 0 0 7.000u 0 7.001u 1 11.300u 1
+ 11.301u 0 13.300u 0 13.301u -0.25 13.700u -0.25
+ 13.701u 0.5 14.100u 0.5 14.101u 0)

* supply for the control section
.csparam vdd_half = {vdd/2}
.csparam vdd_cs = {vdd}

.control
set num_threads=1
* largest step 2 ns, with the tolerances of top_circuit.spice
save outp outn vinp vinn cal_en cal_done phi1 phi2 trim5 trim4 trim3 trim2 trim1 trim0 trim_half vsupply#branch
tran 1n 14.4u 0 2n
let vod = v(outp) - v(outn)
let vid = v(vinp) - v(vinn)

* calibration length
meas tran t_en when v(cal_en)=$&vdd_half rise=1
meas tran t_done when v(cal_done)=$&vdd_half rise=1
let cal_clocks = (t_done - t_en) / 100n
echo "cal_clocks = $&cal_clocks"

* supply power over calibration and integration
meas tran i_supply avg vsupply#branch from=6.95u to=14.3u
let power_mw = -i_supply * vdd_cs * 1000
echo "power_mw = $&power_mw"

set wr_singlescale
set wr_vecnames
wrdata top.txt vod vid cal_en cal_done phi1 phi2 trim5 trim4 trim3 trim2 trim1 trim0 trim_half
.endc
.end
