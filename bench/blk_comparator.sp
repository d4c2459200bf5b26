* blk_comparator: clk to q for +-1 mV around vdd/2

vsup vdd 0 {vdd}
vgnd vss 0 0

* strobes at 50, 150 and 250 ns through a kit buffer
vclk clk_src 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
rclk clk_src clk_buf 1k
xclk clk clk_buf vdd vss sg13g2_buf_4

* +1, -1, +1 mV, changed while clk is low, from 1 kOhm into 1 pF like the integrator's outputs
vdiff diff 0 pwl(0 1m 120n 1m 120.2n -1m 220n -1m 220.2n 1m 400n 1m)
einp src_p 0 vol='{vdd}/2 + v(diff)/2'
einn src_n 0 vol='{vdd}/2 - v(diff)/2'
rinp src_p inp 1k
rinn src_n inn 1k
cinp inp 0 1p
cinn inn 0 1p

xdut vdd vss inp inn clk q q_b comparator
cq q 0 10f
cq_b q_b 0 10f

.control
set num_threads=1
save vdd clk q q_b
tran 0.01n 300n
meas tran supply avg v(vdd) from=10n to=40n
let half = 0.5 * supply
* A failed measure keeps the preset 1 us, which reads as a failure.
let fall_delay = 1u
let rise_delay = 1u
* q falls after the strobe at 150 ns and rises after the one at 250 ns
meas tran fall_delay trig v(clk) val=$&half td=140n rise=1 targ v(q) val=$&half td=140n fall=1
meas tran rise_delay trig v(clk) val=$&half td=240n rise=1 targ v(q) val=$&half td=240n rise=1
meas tran q_neg find v(q) at=199n
meas tran q_pos find v(q) at=299n
meas tran qb_pos find v(q_b) at=299n
let delay = fall_delay
if rise_delay > delay
  let delay = rise_delay
end
let ok = 0
if delay < 1u
  if q_neg < 0.1 * supply
    if q_pos > 0.9 * supply
      if qb_pos < 0.1 * supply
        let ok = 1
      end
    end
  end
end
let delay_ns = delay * 1e9
echo "cmp_delay_ns = $&delay_ns"
echo "cmp_ok = $&ok"
.endc
.end
