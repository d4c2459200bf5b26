* model bench: on resistance of the transfer switches and the summing node's load
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 20u
Xbias vdd vss ibias vb_tail vb_split vb_ffcas vb_load vb_fold vb_casp vb_casn vb_sink vc_ref vcm_in vcm_out ib_dac bias

* switch control through kit buffers, on from 20 to 80 ns of each 100 ns
Vclk clk_src 0 pulse(0 {vdd} 20n 0.2n 0.2n 59.8n 100n)
Rclk clk_src clk_in 1k
Xbon on clk_in vdd vss sg13g2_buf_4
Xinv clk_b clk_in vdd vss sg13g2_inv_1
Xboff on_b clk_b vdd vss sg13g2_buf_4

* input side of Cs to the input common mode, vdd/2, 20 uA from 50 mV above
Va1 a1 0 {vdd/2}
Vt1 ref1 a1 0.05
Rt1 ref1 b1 2.5k
Xs1 vdd vss a1 b1 on on_b boot_switch

* summing side, the plate at vcm_in, 20 uA from 50 mV above
Ea2 a2 0 vcm_in 0 1
Vt2 ref2 a2 0.05
Rt2 ref2 b2 2.5k
Xs2 vdd vss a2 b2 vcm_in on on_b boot_ref_switch

* The summing node and the plate beyond its switch in phi2, as in
* spice/integrator.spice: the transfer switch on, the bottom-plate short and the
* plate's common-mode gates off, and both wires. The OTA's input and the input
* short are in the OTA's own bench. The test source steps by 100 mV at 265 ns,
* while the switch is on, and the charge that it moves in the next 3 ns, less
* the leakage of the 3 ns before, gives the network's capacitance.
Ea5 a5 0 vcm_in 0 1
Vt5 ref5 a5 pwl(0 0 265n 0 265.1n 0.1)
Rt5 ref5 s5 2.5k
Xs5 vdd vss p5 s5 vcm_in on on_b boot_ref_switch
Xbot5 vdd vss p5 a5 vcm_in on_b on boot_ref_switch ng=5
Xbot5_n p5 on_b a5 vss sg13_lv_nmos w=2u l=0.13u ng=1
Xbot5_p p5 on a5 vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xw_s5 s5 vss cparasitic c=10f
Xw_p5 p5 vss cparasitic c=5f

* input short and output short of cal_switch, on with the clock, 20 uA each
Ec3 a3 0 vcm_in 0 1
Vt3 ref3 a3 0.05
Rt3 ref3 c3p 2.5k
Rc3n c3n a3 1Meg
Va4 a4 0 {vdd/2}
Vt4 ref4 a4 0.05
Rt4 ref4 o3p 2.5k
Xcal3 vdd vss c3p c3n o3p a4 vcm_in on on cal_switch

.control
set num_threads=1
tran 0.1n 320n
* the summing-side switch's turn-on, from on at half its swing to the node
* halfway between its off and on levels, on the third cycle's rising edge
let on_half = 0.5 * v(vdd)[0]
let d2 = v(b2) - v(a2)
meas tran t_drive when v(on)=$&on_half rise=1 td=215n
meas tran t_node when d2=0.0256 fall=1 td=215n
let t_on = t_node - t_drive
echo "t_on = $&t_on"
let drop1 = v(b1) - v(a1)
let load1 = v(ref1) - v(b1)
let drop2 = d2
let load2 = v(ref2) - v(b2)
meas tran vdrop1 avg drop1 from=260n to=278n
meas tran vload1 avg load1 from=260n to=278n
meas tran vdrop2 avg drop2 from=260n to=278n
meas tran vload2 avg load2 from=260n to=278n
let drop3 = v(c3p) - v(a3)
let load3 = v(ref3) - v(c3p)
let drop4 = v(o3p) - v(a4)
let load4 = v(ref4) - v(o3p)
meas tran vdrop3 avg drop3 from=260n to=278n
meas tran vload3 avg load3 from=260n to=278n
meas tran vdrop4 avg drop4 from=260n to=278n
meas tran vload4 avg load4 from=260n to=278n
let r_cal = vdrop3 / (vload3 / 2.5k)
let r_reset = vdrop4 / (vload4 / 2.5k)
echo "r_cal = $&r_cal"
echo "r_reset = $&r_reset"
let i5 = (v(ref5) - v(s5)) / 2.5k
meas tran charge integ i5 from=265n to=268n
meas tran leak integ i5 from=262n to=265n
let r_input = vdrop1 / (vload1 / 2.5k)
let r_summing = vdrop2 / (vload2 / 2.5k)
let c_summing = (charge - leak) / 0.1
echo "r_input = $&r_input"
echo "r_summing = $&r_summing"
echo "c_summing = $&c_summing"
.endc
.end
