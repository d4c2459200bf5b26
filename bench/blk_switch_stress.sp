* blk_switch_stress: largest voltage across every device of the bootstrapped switches

vsup vdd 0 {vdd}
vgnd vss 0 0

* phases through kit buffers, 5 MHz as in the integrator
vclk clk_src 0 pulse(0 {vdd} 20n 0.2n 0.2n 99.8n 200n)
rclk clk_src clk_in 1k
xbon on clk_in vdd vss sg13g2_buf_4
xinv clk_b clk_in vdd vss sg13g2_inv_1
xboff on_b clk_b vdd vss sg13g2_buf_4

* Input switch across the integrator's whole input range, vdd/2 +- 0.55 V, one level a cycle.
* The source has 50 Ohm, as the previous stage, and Cs hangs on the far side.
.param lo = {vdd/2 - 0.55}
.param stp = {1.1/5}
vin a_src 0 pwl(0 {lo} 200n {lo} 200.1n {lo+stp} 400n {lo+stp} 400.1n {lo+2*stp} 600n {lo+2*stp}
+ 600.1n {lo+3*stp} 800n {lo+3*stp} 800.1n {lo+4*stp} 1000n {lo+4*stp} 1000.1n {lo+5*stp} 1200n {lo+5*stp})
rin a_src a 50
xsw vdd vss a b on on_b boot_switch
xcs b vss cap_cmim w=25.77u l=25.77u

* summing-node switch between two floating nodes near vcm_in
vref ref 0 {vdd/2 - 0.05}
vsum s_src 0 pwl(0 {vdd/2 - 0.15} 600n {vdd/2 - 0.15} 600.1n {vdd/2 + 0.05} 1200n {vdd/2 + 0.05})
rsum s_src sa 1k
xref vdd vss sa sb ref on on_b boot_ref_switch
xcr sb vss cap_cmim w=25.77u l=25.77u

.control
set num_threads=1
save vdd on on_b a b sa sb ref
+ xsw.gate xsw.top xsw.bot xsw.mid xsw.pgate
+ xref.gate xref.top xref.bot xref.mid xref.pgate
tran 0.2n 1200n
set wr_singlescale
set wr_vecnames
wrdata stress.txt v(vdd) v(on) v(on_b) v(a) v(b) v(sa) v(sb) v(ref)
+ v(xsw.gate) v(xsw.top) v(xsw.bot) v(xsw.mid) v(xsw.pgate)
+ v(xref.gate) v(xref.top) v(xref.bot) v(xref.mid) v(xref.pgate)
.endc
.end
