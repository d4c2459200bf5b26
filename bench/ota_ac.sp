* vetfold OTA open-loop gain, unity-gain frequency and phase margin, 2 pF MIM loads
.include $ROOT/spice/ota.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/cmfb.spice
.include $ROOT/bench/ota_fixture.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Xbias vdd 0 ibias vb_tail vb_split vb_ffcas vb_load vb_fold vb_casp vb_casn vb_sink vc_ref vcm_in vcm_out ib_dac bias
Xota vdd 0 inp inn outp outn vc trim_p trim_n 0 vb_tail vb_split vb_ffcas vb_load vb_fold vb_casp vb_casn vb_sink ota
Xfix vdd 0 outp outn vc vc_ref vcm_out ib_dac trim_p trim_n ota_fixture

* inputs at vcm_in through 1 kOhm
Ecm in_cm 0 vcm_in 0 1
Vinp src_p in_cm dc 0 ac 0.5
Vinn src_n in_cm dc 0 ac -0.5
Rinp src_p inp 1k
Rinn src_n inn 1k

* 2 pF loads
XCLp outp 0 cap_cmim w=36.5u l=36.5u
XCLn outn 0 cap_cmim w=36.5u l=36.5u

.control
op
let out_cm_v = 0.5*(v(outp) + v(outn))
let cm_error_mv = 1000*(out_cm_v - v(vcm_out))

* operating point
let vc_v = v(vc)
let vcm_in_v = v(vcm_in)
let va_v = v(xota.cross_p)
let folding_v = v(xota.xcore.folding_p)
let supply_ma = -1000*i(vdd)
echo "out_cm_v = $&out_cm_v"
echo "cm_error_mv = $&cm_error_mv"
echo "vc_v = $&vc_v"
echo "vcm_in_v = $&vcm_in_v"
echo "va_v = $&va_v"
echo "folding_v = $&folding_v"
echo "supply_ma = $&supply_ma"

* figures
ac dec 20 1 10G
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac gain_low find gain_db at=1
meas ac ugf when gain_db=0
meas ac phase_ugf find phase when gain_db=0
let ugf_mhz = ugf/1e6
let pm = 180 + phase_ugf
let gain_sign = real(gain[0])
let cm_error_mv = op1.cm_error_mv
if abs(cm_error_mv) >= 20
  echo "no figures: output common mode $&cm_error_mv mV off vcm_out"
else
  if gain_sign <= 0
    echo "no figures: outp - outn does not follow inp - inn"
  else
    echo "dc_gain_db = $&gain_low"
    echo "ugf_mhz = $&ugf_mhz"
    echo "pm_deg = $&pm"
  end
end
.endc
.end
