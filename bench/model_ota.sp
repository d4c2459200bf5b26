* model bench: OTA open loop with MIM loads of load_wl a side (AC, range and slew)
* The model bench sets load_wl and includes the corner's models and cells.
* The OTA carries what the vetfold top hangs on it in the transfer phase, phi2.
.include $ROOT/spice/ota.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Xbias vdd 0 ibias vb_tail vb_split vb_ffcas vb_load vb_fold vb_casp vb_casn vb_sink vc_ref vcm_in vcm_out ib_dac bias
Xota vdd 0 inp inn outp outn vc trim_p trim_n 0 vb_tail vb_split vb_ffcas vb_load vb_fold vb_casp vb_casn vb_sink ota

* CMFB in phi2, its switched capacitors off the outputs, and VC at its steady
* state through 1 MOhm, low-passed at 160 kHz, as bench/ota_fixture.spice
Xcmfb vdd 0 outp outn vc vcm_out vc_ref 0 vdd vdd 0 cmfb
Bdrive drive 0 V = v(vc_ref) + 0.5*(v(outp) + v(outn)) - v(vcm_out)
Rdrive drive drive_lp 1k noisy=0
Cdrive drive_lp 0 1n
Rvc drive_lp vc 1Meg noisy=0

* trim DAC at mid code with trim_half high, as bench/ota_fixture.spice
XPdac ib_dac ib_dac vdd vdd sg13_lv_pmos w=8u l=2u ng=8
XPdac_p trim_p ib_dac vdd vdd sg13_lv_pmos w=32u l=2u ng=32
XPdac_n trim_n ib_dac vdd vdd sg13_lv_pmos w=32u l=2u ng=32

* the top's comparator, input short and output short, all off, and its wires
Xcmp vdd 0 outp outn 0 cmp_q cmp_q_b comparator
Xcal vdd 0 inp inn outp outn vcm_in 0 0 cal_switch
Xw_outp outp 0 cparasitic c=20f
Xw_outn outn 0 cparasitic c=20f
Xw_trimp trim_p 0 cparasitic c=10f
Xw_trimn trim_n 0 cparasitic c=10f
Xw_vc vc 0 cparasitic c=10f

* inputs at vcm_in through 1 kOhm, a 0.4 V differential step at 5 ns for the
* slew, whose end gives the output's rail
Vid vid 0 dc 0 ac 1 pwl(0 0 5n 0 5.1n 0.4)
Einp src_p vcm_in vid 0 0.5
Einn src_n vcm_in vid 0 -0.5
Rinp src_p inp 1k
Rinn src_n inn 1k

XCLp outp 0 cap_cmim w={load_wl} l={load_wl}
XCLn outn 0 cap_cmim w={load_wl} l={load_wl}

* the load and the integrator's 1 pF MIM alone, for their values at this corner
Vload cload 0 dc 0 ac 1
XCload cload 0 cap_cmim w={load_wl} l={load_wl}
Vmim cmim 0 dc 0 ac 1
XCmim cmim 0 cap_cmim w=25.77u l=25.77u

.control
set num_threads=1
op
let cm_error_mv = 1000*(0.5*(v(outp) + v(outn)) - v(vcm_out))
echo "cm_error_mv = $&cm_error_mv"

ac dec 40 1k 10G
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let yin = (v(src_p) - v(inp))/1k/v(inp)
let gain_re = real(gain)
let gain_im = imag(gain)
let yin_re = real(yin)
let yin_im = imag(yin)
let yload_im = imag(-i(vload))
let ymim_im = imag(-i(vmim))
set wr_singlescale
set wr_vecnames
wrdata ota_ac.txt gain_re gain_im yin_re yin_im yload_im ymim_im

* 10 ps steps, near a two-hundredth of the 0.1 to 0.5 V rise (1.7 to 2.6 ns)
tran 10p 40n
let vod = v(outp) - v(outn)
let vin_diff = v(inp) - v(inn)
wrdata ota_slew.txt vod vin_diff
.endc
.end
