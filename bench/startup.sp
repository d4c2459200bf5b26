* vetfold start-up: supply ramp, then the wait with the divider running
.include bench/cal_logic.spice
.include spice/ota.spice
.include spice/vetfold.spice
.include spice/integrator.spice
.include bench/top_circuit.spice

vid vid_src 0 0

.control
set num_threads=1
save outp outn xdut.vcm_out phi1 phi2
* largest step 2 ns, with the tolerances of top_circuit.spice
tran 1n 5.5u 0 2n
let vcm_err = (v(outp) + v(outn))/2 - v(xdut.vcm_out)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vcm_err phi1 phi2
.endc
.end
