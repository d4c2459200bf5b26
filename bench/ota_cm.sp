* vetfold OTA common-mode loop at the splitter gate, Tian double injection, CMFB in the loop
.include $ROOT/spice/ota.spice
.include $ROOT/bench/ota_fixture.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Xbias vdd 0 ibias vb_tail vb_split vb_ffcas vb_load vb_fold vb_casp vb_casn vb_sink vc_ref vcm_in vcm_out ib_dac bias
Xota vdd 0 inp inn outp outn vc_gate trim_p trim_n 0 vb_tail vb_split vb_ffcas vb_load vb_fold vb_casp vb_casn vb_sink ota
Xfix vdd 0 outp outn vc vc_ref vcm_out ib_dac trim_p trim_n ota_fixture

* probe between the CMFB (vc) and the T5 gates (vc_gate)
Vprobe vc_gate vc dc 0 ac 1
Iprobe 0 vc_gate dc 0 ac 0

* inputs held at vcm_in through 1 kOhm
Ecm in_cm 0 vcm_in 0 1
Rinp in_cm inp 1k
Rinn in_cm inn 1k

* 2 pF loads
XCLp outp 0 cap_cmim w=36.5u l=36.5u
XCLn outn 0 cap_cmim w=36.5u l=36.5u

.control
op
let out_cm_v = 0.5*(v(outp) + v(outn))
let cm_error_mv = 1000*(out_cm_v - v(vcm_out))
echo "out_cm_v = $&out_cm_v"
echo "cm_error_mv = $&cm_error_mv"

* figures
* voltage injection
ac dec 20 1 10G
let tv = -v(vc)/v(vc_gate)

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 10G
let ti = i(vprobe)/(1 - i(vprobe))

* Middlebrook double injection
let tv = ac1.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac cm_ugf when loop_db=0
meas ac cm_phase find loop_phase when loop_db=0
meas ac cm_loop_low find loop_db at=1
let cm_pm = 180 + cm_phase
let cm_ugf_mhz = cm_ugf/1e6
let loop_sign = real(loop[0])
let cm_error_mv = op1.cm_error_mv
if abs(cm_error_mv) >= 20
  echo "no figures: output common mode $&cm_error_mv mV off vcm_out"
else
  if loop_sign <= 0
    echo "no figures: the common-mode loop is positive at low frequency"
  else
    echo "cm_pm_deg = $&cm_pm"
    echo "cm_ugf_mhz = $&cm_ugf_mhz"
    echo "cm_loop_low_db = $&cm_loop_low"
  end
end
.endc
.end
