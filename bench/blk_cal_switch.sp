* blk_cal_switch: resistances of the input short and the integrator reset

vsup vdd 0 {vdd}
vgnd vss 0 0

* controls through kit buffers, both asserted from 20 ns
vcal cal_src 0 pwl(0 0 20n 0 20.2n {vdd})
rcal cal_src cal_buf 1k
xcal cal_en cal_buf vdd vss sg13g2_buf_2
vrst rst_src 0 pwl(0 0 20n 0 20.2n {vdd})
rrst rst_src rst_buf 1k
xrst int_reset rst_buf vdd vss sg13g2_buf_2

* nodes at the switch table's voltages, 20 uA of test current each
vcm vcm_in 0 0.77
vtest_p ref_p vcm_in 0.04
rtest_p ref_p inp 2k
vtest_n ref_n vcm_in -0.04
rtest_n ref_n inn 2k
voutn outn 0 0.54
vtest_o ref_o outn 0.08
rtest_o ref_o outp 4k

xdut vdd vss inp inn outp outn vcm_in cal_en int_reset cal_switch

.control
set num_threads=1
save inp inn outp outn vcm_in ref_p ref_n ref_o
tran 0.05n 200n
let drop_p = v(inp) - v(vcm_in)
let load_p = v(ref_p) - v(inp)
let drop_n = v(vcm_in) - v(inn)
let load_n = v(inn) - v(ref_n)
let drop_o = v(outp) - v(outn)
let load_o = v(ref_o) - v(outp)
meas tran vdrop_p avg drop_p from=150n to=200n
meas tran vload_p avg load_p from=150n to=200n
meas tran vdrop_n avg drop_n from=150n to=200n
meas tran vload_n avg load_n from=150n to=200n
meas tran vdrop_o avg drop_o from=150n to=200n
meas tran vload_o avg load_o from=150n to=200n
let r_p = vdrop_p / (vload_p / 2k)
let r_n = vdrop_n / (vload_n / 2k)
let r_in = r_p
if r_n > r_p
  let r_in = r_n
end
let r_reset = vdrop_o / (vload_o / 4k)
echo "cal_in_ohm = $&r_in"
echo "cal_reset_ohm = $&r_reset"
.endc
.end
