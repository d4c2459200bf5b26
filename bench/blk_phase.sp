* blk_phase: gap, phi1e and phi2e leads and high time of the phases

* supply ramped from zero, since the phase latch has no operating point at ss -40 C 1.32 V
vsup vdd 0 pwl(0 0 5n {vdd})
vgnd vss 0 0

* 5 MHz clock through a kit buffer
vclk clk_src 0 pulse(0 {vdd} 50n 0.2n 0.2n 99.8n 200n)
* rising edges at 50, 250 and 450 ns, phi1 while high
rclk clk_src clk_buf 1k
xclk clk_half clk_buf vdd vss sg13g2_buf_2

xdut vdd vss clk_half phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e_b phase_gen

* switch gates and wiring
cphi1 phi1 0 100f
cphi1_b phi1_b 0 100f
cphi1e phi1e 0 100f
cphi1e_b phi1e_b 0 100f
cphi2 phi2 0 100f
cphi2_b phi2_b 0 100f
* one NOR input and its wire
cphi2e_b phi2e_b 0 10f

.control
set num_threads=1
* every net, for the slowest transition of any node of the generator,
* kept from 240 ns on to keep the file small
save all vsup#branch
tran 0.05n 500n 240n
meas tran supply avg v(vdd) from=240n to=440n
let low = 0.1 * supply
let half = 0.5 * supply
let upper = 0.9 * supply
* gaps between 10% points, from the clock's rising edge at 250 ns
meas tran gap21 trig v(phi2) val=$&low td=240n fall=1 targ v(phi1) val=$&low td=240n rise=1
meas tran gap21e trig v(phi2) val=$&low td=240n fall=1 targ v(phi1e) val=$&low td=240n rise=1
meas tran gap12 trig v(phi1) val=$&low td=240n fall=1 targ v(phi2) val=$&low td=240n rise=1
meas tran gap12e trig v(phi1e) val=$&low td=240n fall=1 targ v(phi2) val=$&low td=240n rise=1
* the same for the complements, between 90% points
meas tran gap21b trig v(phi2_b) val=$&upper td=240n rise=1 targ v(phi1_b) val=$&upper td=240n fall=1
meas tran gap21eb trig v(phi2_b) val=$&upper td=240n rise=1 targ v(phi1e_b) val=$&upper td=240n fall=1
meas tran gap12b trig v(phi1_b) val=$&upper td=240n rise=1 targ v(phi2_b) val=$&upper td=240n fall=1
meas tran gap12eb trig v(phi1e_b) val=$&upper td=240n rise=1 targ v(phi2_b) val=$&upper td=240n fall=1
meas tran lead trig v(phi1e) val=$&half td=240n fall=1 targ v(phi1) val=$&half td=240n fall=1
* phi2e ends, phi2e_b rising, before phi2 falls near 450 ns
meas tran lead2 trig v(phi2e_b) val=$&half td=340n rise=1 targ v(phi2) val=$&half td=340n fall=1
meas tran high1 trig v(phi1) val=$&half td=240n rise=1 targ v(phi1) val=$&half td=240n fall=1
meas tran high2 trig v(phi2) val=$&half td=340n rise=1 targ v(phi2) val=$&half td=340n fall=1
* supply power over one clock period, switch gate loads included
meas tran supply_current avg i(vsup) from=240n to=440n
let power_uw = -supply_current * supply * 1e6
let gap = gap12
foreach name gap12e gap21 gap21e gap12b gap12eb gap21b gap21eb
  if $name < gap
    let gap = $name
  end
end
let high = high1
if high2 < high
  let high = high2
end
let gap_ns = gap * 1e9
let lead_ns = lead * 1e9
let lead2_ns = lead2 * 1e9
let high_ns = high * 1e9
echo "phase_gap_ns = $&gap_ns"
echo "phi1e_lead_ns = $&lead_ns"
echo "phi2e_lead_ns = $&lead2_ns"
echo "phase_high_ns = $&high_ns"
echo "phase_power_uw = $&power_uw"
set filetype=binary
write phase.raw
.endc
.end
