vetfold calibration logic alone, with a known comparator pattern
.include $ROOT/bench/cal_logic.spice

vsupply vdd 0 {vdd}

* 10 MHz clock with 1 ns edges through a source resistance
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clk 200

vreset reset_source 0 pwl(0 0 1u 0 1.001u {vdd})
rreset reset_source rst_n 200

* The comparator answers 20 ns after each strobe rises, with decisions
* 1 0 1 1 0 1 from the most significant bit down, so the code must end at 45.
vcompare compare_source 0 pwl(0 0 8.27u 0 8.271u {vdd}
+ 8.87u {vdd} 8.871u 0
+ 9.47u 0 9.471u {vdd}
+ 10.67u {vdd} 10.671u 0
+ 11.27u 0 11.271u {vdd})
rcompare compare_source cmp_q 200

xlogic vdd 0 clk rst_n cmp_q trim5 trim4 trim3 trim2 trim1 trim0
+ trim_half cal_en int_reset cmp_clk clk_half cal_done cal_logic

* loads
ctrim5 trim5 0 5f
ctrim4 trim4 0 5f
ctrim3 trim3 0 5f
ctrim2 trim2 0 5f
ctrim1 trim1 0 5f
ctrim0 trim0 0 5f
chalf trim_half 0 5f
cen cal_en 0 20f
creset int_reset 0 50f
cstrobe cmp_clk 0 50f
cdivide clk_half 0 50f
cdone cal_done 0 5f

.control
set num_threads=1
save vdd cal_en cal_done trim5 trim4 trim3 trim2 trim1 trim0 trim_half
tran 2n 12.4u
meas tran t_en when v(cal_en)={0.5*vdd} rise=1
meas tran t_done when v(cal_done)={0.5*vdd} rise=1
meas tran bit5 find v(trim5) at=11.9u
meas tran bit4 find v(trim4) at=11.9u
meas tran bit3 find v(trim3) at=11.9u
meas tran bit2 find v(trim2) at=11.9u
meas tran bit1 find v(trim1) at=11.9u
meas tran bit0 find v(trim0) at=11.9u
meas tran half find v(trim_half) at=11.9u
let level = 0.5*v(vdd)[0]
let cal_clocks = floor((t_done - t_en)/100n + 0.5)
let final_code = 32*(bit5 gt level) + 16*(bit4 gt level) + 8*(bit3 gt level) + 4*(bit2 gt level) + 2*(bit1 gt level) + (bit0 gt level)
let final_half = half gt level
print cal_clocks final_code final_half
.endc
.end
