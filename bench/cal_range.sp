* cal_range: known offsets in single devices, each calibrated by the logic
* One run a case. The row's case parameter picks the device and its delvto
* (its length for case 4), set with alter on the PSP instance inside the kit's
* wrapper, which takes no delvto on its own line. Each case writes its target
* and bound beside vod.
.include bench/cal_logic.spice
.include spice/ota.spice
.include spice/vetfold.spice
.include spice/integrator.spice
.include bench/top_circuit.spice

.param case = 1

* zero input throughout
vid vid_src 0 0

.csparam case_cs = {case}
.csparam vdd_half = {vdd/2}

.control
set num_threads=1

* Cases at ff_m40C_1v32, delvto from its operating point (Design notes).
* 1 and 2: the input pair, the trim range's control. A delvto on XTinp
*    reaches the input 1 for 1 with the other sign.
* 3: T5, whose share of the splitter current a trial weighs least right.
*    delvto x gm5 / gm_in reaches the input, gm5 / gm_in = 0.41.
* 4: the main device of one transfer switch. Its length sets the share of
*    its charge that it leaves on Cs, 0.05 mV a nanometre at ff_m40C_1v32,
*    where its threshold moves the offset by 1 uV a mV. So this case sets l,
*    10 nm more, five times the kit's mismatch, for about -0.5 mV, the sign
*    of the search's own residual there.
let target = 0
let bound = 0
if case_cs = 1
  alter @n.xdut.xota.xcore.xtinp.nsg13_lv_nmos[delvto] = -3m
  let target = 3
  let bound = 0.5
end
if case_cs = 2
  alter @n.xdut.xota.xcore.xtinp.nsg13_lv_nmos[delvto] = 15m
  let target = -15
  let bound = 1
end
if case_cs = 3
  alter @n.xdut.xota.xcore.xt5p.nsg13_lv_nmos[delvto] = 7.3m
  let target = 3
  let bound = 0.5
end
if case_cs = 4
  alter @n.xint.xs_sum_p.xsw.nsg13_lv_nmos[l] = 0.14u
  let target = -0.5
  let bound = 0.5
end
if target = 0
  echo "cal_range: no case $&case_cs"
  quit 1
end

* largest step 2 ns, with the tolerances of top_circuit.spice
save outp outn vinp vinn cal_en cal_done phi1 phi2 trim5 trim4 trim3 trim2 trim1 trim0 trim_half
tran 1n 13.4u 0 2n
let vod = v(outp) - v(outn)
let vid = v(vinp) - v(vinn)
let target_mv = vod * 0 + target
let bound_mv = vod * 0 + bound

set wr_singlescale
set wr_vecnames
wrdata cal_range.txt vod vid cal_en cal_done phi1 phi2 trim5 trim4 trim3 trim2 trim1 trim0 trim_half target_mv bound_mv
.endc
.end
