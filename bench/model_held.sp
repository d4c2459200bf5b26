* model bench: OTA with its outputs held at vcm_out, DC transfer of the boost path
.include $ROOT/spice/ota.spice
.include $ROOT/bench/ota_fixture.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Xbias vdd 0 ibias vb_tail vb_split vb_ffcas vb_load vb_fold vb_casp vb_casn vb_sink vc_ref vcm_in vcm_out ib_dac bias
Xota vdd 0 inp inn outp outn vc trim_p trim_n 0 vb_tail vb_split vb_ffcas vb_load vb_fold vb_casp vb_casn vb_sink ota
Xfix vdd 0 outp outn vc vc_ref vcm_out ib_dac trim_p trim_n ota_fixture

Vid vid 0 0
Einp inp vcm_in vid 0 0.5
Einn inn vcm_in vid 0 -0.5
Vop outp vcm_out 0
Von outn vcm_out 0

.control
set num_threads=1
dc vid -60m 60m 0.5m
* OTA output current and VA, each taken with the sign of vid
let iod = i(vop) - i(von)
let va = v(xota.cross_n) - v(xota.cross_p)
set wr_singlescale
set wr_vecnames
wrdata ota_held.txt iod va
.endc
.end
