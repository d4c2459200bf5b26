* vetfold integrator application, the stage of the benches

.subckt integrator vdd vss vinp vinn vin_cm sump sumn outp outn vcm_in cal_en
+ phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e_b

* transfer gating
* The summing-node switches stay open while cal_en is high, so a signal at the
* input moves no charge into the OTA while the offset is being searched.
* The sampling switches and the CMFB phases keep running.
* The summing-node switches open on phi2e, before the input-side and CMFB
* switches. Opened with phi2, the mismatch of their drives let each side keep a
* different share of those kicks, up to 1.1 mV at the input in a sample.
xgate_nor phi2x phi2e_b cal_en vdd vss sg13g2_nor2_2
xgate_inv phi2x_b phi2x vdd vss sg13g2_inv_2

* sampling capacitors, 1 pF
xcs_p csp_in csp_sum cap_cmim w=25.77u l=25.77u
xcs_n csn_in csn_sum cap_cmim w=25.77u l=25.77u

* integrating capacitors, 1 pF, feedback to the inverting side
xci_p sumn outp cap_cmim w=25.77u l=25.77u
xci_n sump outn cap_cmim w=25.77u l=25.77u

* input side of Cs, to the input's own common mode on phi2
xs_in_p vdd vss vinp csp_in phi1 phi1_b boot_switch
xs_in_n vdd vss vinn csn_in phi1 phi1_b boot_switch
* The bootstrap capacitor charges from side a, so a is the driven side.
xs_cm_p vdd vss vin_cm csp_in phi2 phi2_b boot_switch
xs_cm_n vdd vss vin_cm csn_in phi2 phi2_b boot_switch

* summing side of Cs, bottom plate opens first on phi1e
* Two bottom-plate switches of 16 um to vcm_in left each side a share of their
* channel charge that their own mismatch set, up to 0.45 mV at the input in a
* sample, which the search never sees. One switch across the two bottom plates
* splits its charge evenly between them, and small transmission gates set
* their common mode, which nothing else holds. A bootstrapped switch of 2 um
* there drove its gate 1.74 V above its source at ss -40 C 1.32 V.
Xs_bot_pn csp_sum phi1e vcm_in vss sg13_lv_nmos w=2u l=0.13u ng=1
Xs_bot_pp csp_sum phi1e_b vcm_in vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xs_bot_nn csn_sum phi1e vcm_in vss sg13_lv_nmos w=2u l=0.13u ng=1
Xs_bot_np csn_sum phi1e_b vcm_in vdd sg13_lv_pmos w=2u l=0.13u ng=1
* Both sides of the transfer switch float, so its capacitor charges from vcm_in.
xs_sum_p vdd vss csp_sum sumn vcm_in phi2x phi2x_b boot_ref_switch
xs_sum_n vdd vss csn_sum sump vcm_in phi2x phi2x_b boot_ref_switch

* wire loads, estimated
xw_sump sump vss cparasitic c=10f
xw_sumn sumn vss cparasitic c=10f
xw_csp csp_sum vss cparasitic c=5f
xw_csn csn_sum vss cparasitic c=5f

* bottom plates shorted while phi1e is high
* An odd finger count gives both plates the same junctions. With four, the
* kit gives the switch's drain and source different junctions, and a short
* across the input plates, tried with four, moved the raw offset by 0.10 mV.
xs_bot_d vdd vss csp_sum csn_sum vcm_in phi1e phi1e_b boot_ref_switch ng=5

.ends integrator
