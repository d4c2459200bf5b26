* blk_boot: on resistance of boot_switch from 0.04 to 1.04 V

vsup vdd 0 {vdd}
vgnd vss 0 0

* switch control through kit buffers
vclk clk_src 0 pulse(0 {vdd} 20n 0.2n 0.2n 59.8n 100n)
rclk clk_src clk_in 1k
xbon on clk_in vdd vss sg13g2_buf_4
xinv clk_b clk_in vdd vss sg13g2_inv_1
xboff on_b clk_b vdd vss sg13g2_buf_4

* node voltage, one step each switch cycle
va a 0 pwl(0 0.04 100n 0.04 100.1n 0.14 200n 0.14 200.1n 0.24 300n 0.24 300.1n 0.34 400n 0.34
+ 400.1n 0.44 500n 0.44 500.1n 0.54 600n 0.54 600.1n 0.64 700n 0.64 700.1n 0.74 800n 0.74
+ 800.1n 0.84 900n 0.84 900.1n 0.94 1000n 0.94 1000.1n 1.04 1100n 1.04)
* test current of 20 uA through 2.5 kOhm from 50 mV above the node
vtest ref a 0.05
rtest ref b 2.5k
cload b 0 100f

xdut vdd vss a b on on_b boot_switch

.control
set num_threads=1
save vdd a b ref xdut.gate xdut.top xdut.bot xdut.pgate
tran 0.2n 1100n
let drop = v(b) - v(a)
let drop_load = v(ref) - v(b)
* largest voltage across a gate oxide of the bootstrap
let stress1 = abs(v(xdut.gate) - v(a))
let stress2 = abs(v(xdut.gate) - v(b))
let stress3 = abs(v(xdut.top) - v(xdut.pgate))
let stress4 = abs(v(xdut.gate) - v(xdut.pgate))
let stress5 = abs(v(xdut.gate) - v(vdd))
let stress6 = abs(v(xdut.gate) - v(xdut.bot))
let stress7 = abs(v(xdut.gate) - v(xdut.top))
let worst = 0
let step = 0
while step < 11
  let t1 = step * 100n + 60n
  let t2 = step * 100n + 78n
  meas tran vdrop avg drop from=$&t1 to=$&t2
  meas tran vload avg drop_load from=$&t1 to=$&t2
  let ron = vdrop / (vload / 2.5k)
  if ron > worst
    let worst = ron
  end
  let step = step + 1
end
let stress_max = 0
foreach name stress1 stress2 stress3 stress4 stress5 stress6 stress7
  meas tran part max $name from=0 to=1100n
  if part > stress_max
    let stress_max = part
  end
end
print worst
echo "boot_ron_ohm = $&worst"
echo "boot_stress_v = $&stress_max"
.endc
.end
