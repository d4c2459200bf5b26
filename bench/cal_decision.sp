* cal_decision: half a step decided right after a trial that rails the outputs
.include spice/ota.spice
.include spice/vetfold.spice
.include spice/integrator.spice

* Trial timing of the logic, in 100 ns clocks. wait and develop must equal
* WaitClocks and DevelopClocks of the logic. The first trial opens where the
* search does, 8 clocks after cal_en, on a falling edge of clk_half. The
* logic leaves reset at 1 us and sees its first clock edge at 1.05 us.
.param tclk = 100n
.param wait = 60
.param develop = 4
.param trial = {develop + 2}
.param start = {1.05u + (wait + 7)*tclk}
.param edge = 0.1n

* supply, ramped
vsupply vdd_src 0 pwl(0 0 1u {vdd})
rsupply vdd_src vdd 0.1
* On-chip decoupling of the stage's supply. With the 0.1 Ohm source alone
* every switching current moved vdd, and runs stopped with a time step too
* small at node vdd (Design notes).
cdec vdd 0 100p
vground vss 0 0
ibias vdd ibias 20u

* The nominal circuit is balanced at code 32 with trim_half high, which the
* DAC's own half unit shows: the difference is 2 code - 63 - trim_half units.
* Code 31 and code 32 with trim_half low are then one unit, half a step, on
* either side. Codes 48 and 16 rail the outputs first.
*   trial 1  code 48, half high  rails negative, q low
*   trial 2  code 31, half low   +half step, q high
*   trial 3  code 16, half high  rails positive, q high
*   trial 4  code 32, half low   -half step, q low
vt5 t5_src 0 pwl(0 {vdd} {start+trial*tclk} {vdd} {start+trial*tclk+edge} 0
+ {start+3*trial*tclk} 0 {start+3*trial*tclk+edge} {vdd})
vt4 t4_src 0 pwl(0 0 {start} 0 {start+edge} {vdd}
+ {start+3*trial*tclk} {vdd} {start+3*trial*tclk+edge} 0)
vt30 t30_src 0 pwl(0 0 {start+trial*tclk} 0 {start+trial*tclk+edge} {vdd}
+ {start+2*trial*tclk} {vdd} {start+2*trial*tclk+edge} 0)
vth th_src 0 pwl(0 {vdd} {start+trial*tclk} {vdd} {start+trial*tclk+edge} 0
+ {start+2*trial*tclk} 0 {start+2*trial*tclk+edge} {vdd}
+ {start+3*trial*tclk} {vdd} {start+3*trial*tclk+edge} 0)

* int_reset high until the first release, then one clock at each trial's start
vrst rst_src 0 pwl(0 {vdd} {start+tclk} {vdd} {start+tclk+edge} 0
+ {start+trial*tclk} 0 {start+trial*tclk+edge} {vdd}
+ {start+(trial+1)*tclk} {vdd} {start+(trial+1)*tclk+edge} 0
+ {start+2*trial*tclk} 0 {start+2*trial*tclk+edge} {vdd}
+ {start+(2*trial+1)*tclk} {vdd} {start+(2*trial+1)*tclk+edge} 0
+ {start+3*trial*tclk} 0 {start+3*trial*tclk+edge} {vdd}
+ {start+(3*trial+1)*tclk} {vdd} {start+(3*trial+1)*tclk+edge} 0)

* strobe in the last clock of each trial
vstb stb_src 0 pulse(0 {vdd} {start+(trial-1)*tclk} {edge} {edge} {tclk-edge} {trial*tclk})

* 5 MHz phase clock
vclkh clkh_src 0 pulse(0 {vdd} 50n {edge} {edge} {tclk-edge} {2*tclk})

* controls through kit buffers, as the logic drives them
rt5 t5_src t5_in 100
rt4 t4_src t4_in 100
rt30 t30_src t30_in 100
rth th_src th_in 100
rrst rst_src rst_in 100
rstb stb_src stb_in 100
rclkh clkh_src clkh_in 100
xbt5 trim5 t5_in vdd vss sg13g2_buf_2
xbt4 trim4 t4_in vdd vss sg13g2_buf_2
xbt3 trim3 t30_in vdd vss sg13g2_buf_2
xbt2 trim2 t30_in vdd vss sg13g2_buf_2
xbt1 trim1 t30_in vdd vss sg13g2_buf_2
xbt0 trim0 t30_in vdd vss sg13g2_buf_2
xbth trim_half th_in vdd vss sg13g2_buf_2
xbcal cal_en vdd vdd vss sg13g2_buf_4
xbrst int_reset rst_in vdd vss sg13g2_buf_4
xbstb cmp_clk stb_in vdd vss sg13g2_buf_4
xbclkh clk_half clkh_in vdd vss sg13g2_buf_4

* amplifier, integrator and load, inputs shorted by cal_en
.include bench/amp_integrator.spice
cq cmp_q vss 5f

* input at mid-supply through 50 Ohm
vcm_src cm_src 0 {vdd/2}
rcm cm_src vin_cm 50
rinp cm_src vinp 50
rinn cm_src vinn 50

* ngspice's own trtol of 7 and a largest step of 2 ns, as the benches with
* the logic take them (top_circuit.spice)
.options reltol=1e-3

* decision times
.csparam t_strobe = {start + (trial - 1)*tclk}
.csparam t_trial = {trial*tclk}
.csparam t_stop = {start + 4*trial*tclk + 50n}
.csparam vdd_cs = {vdd}

.control
set num_threads=1
save outp outn cmp_q
tran 1n $&t_stop 0 2n
let vod = v(outp) - v(outn)

* vod 1 ns before each strobe and q 60 ns after it
let vod_at = t_strobe - 1n
let q_at = t_strobe + 60n
meas tran vod1 find vod at=$&vod_at
meas tran q1 find v(cmp_q) at=$&q_at
let vod_at = vod_at + t_trial
let q_at = q_at + t_trial
meas tran vod2 find vod at=$&vod_at
meas tran q2 find v(cmp_q) at=$&q_at
let vod_at = vod_at + t_trial
let q_at = q_at + t_trial
meas tran vod3 find vod at=$&vod_at
meas tran q3 find v(cmp_q) at=$&q_at
let vod_at = vod_at + t_trial
let q_at = q_at + t_trial
meas tran vod4 find vod at=$&vod_at
meas tran q4 find v(cmp_q) at=$&q_at

* Trials 1 and 4 must read low and trials 2 and 3 high. A level between
* 10% and 90% of vdd is no decision. Trials 1 and 3 count only where vod
* has railed, beyond half of vdd.
let high = 0.9*vdd_cs
let low = 0.1*vdd_cs
let rail = 0.5*vdd_cs
let right = 0
if q1 < low
  if vod1 < -rail
    let right = right + 1
  end
end
if q2 > high
  let right = right + 1
end
if q3 > high
  if vod3 > rail
    let right = right + 1
  end
end
if q4 < low
  let right = right + 1
end

* vod is positive where q is high
let margin_mv = 1000*vod2
if -vod4 < vod2
  let margin_mv = -1000*vod4
end
echo "decisions_right = $&right"
echo "decision_margin_mv = $&margin_mv"
.endc
.end
