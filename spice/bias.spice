* vetfold bias: cascode and replica voltages from 20 uA
.subckt bias vdd vss ibias vb_tail vb_split vb_ffcas vb_load vb_fold vb_casp vb_casn vb_sink vc_ref vcm_in vcm_out ib_dac

* reference, 20 uA into ibias
* Every mirror here is a self-cascoded pair on one gate. The lower device of each copy then sees
* the same small drain voltage as the reference, and the ratios hold from 1.08 to 1.32 V.
XNin_top ibias ibias nin_mid vss sg13_lv_nmos w=16u l=0.5u
XNin nin_mid ibias vss vss sg13_lv_nmos w=4u l=1u

* PMOS master, 20 uA
XNm_top pref ibias nm_mid vss sg13_lv_nmos w=16u l=0.5u
XNm nm_mid ibias vss vss sg13_lv_nmos w=4u l=1u
XPm_top pref pref pm_mid vdd sg13_lv_pmos w=16u l=0.5u
XPm pm_mid pref vdd vdd sg13_lv_pmos w=8u l=1u

* T0 gate, 20 of 825 uA
* The T0 copy sits under a Tin copy at vcm_in, so it works at the real tail voltage (0.16 to 0.23 V).
* Hot and fast, vb_tail falls below the tail, where a Tin copy drained at vb_tail works in triode.
* So the copy drains into tail_d, 0.22 to 0.28 V above vb_tail across Rtail.
* 23 uA, 2.5 of them for Rtail
* PMOS current grows more slowly than width in this kit, so 1.3 times the master's width gives 1.15 times its current.
XPtail_top tail_d pref ptail_mid vdd sg13_lv_pmos w=20.9u l=0.5u
XPtail ptail_mid pref vdd vdd sg13_lv_pmos w=10.45u l=1u
XNtail_cas tail_d vcm_in tail_copy vss sg13_lv_nmos w=4.27u l=0.5u
* one finger of T0, since the copy's current follows the finger width
XNtail tail_copy vb_tail vss vss sg13_lv_nmos w=28u l=2u ng=1
* level shift, 100 kOhm
XRtail tail_d vb_tail vss rppd w=0.5u l=200u
* 2.5 uA from vb_sink, L 2 as T1
XNtail_sink vb_tail vb_sink vss vss sg13_lv_nmos w=2.4u l=2u
XCtail vb_tail vss cap_cmim w=10u l=10u

* input common mode, a Tin copy over a triode device that sets the tail voltage
* The triode device is narrow, so the tail sits 0.16 to 0.23 V up and T0 keeps its
* saturation when the summing nodes fall 60 to 80 mV in phi1.
XPcmin_top vcm_in pref pcmin_mid vdd sg13_lv_pmos w=16u l=0.5u
XPcmin pcmin_mid pref vdd vdd sg13_lv_pmos w=8u l=1u
XNcmin vcm_in vcm_in tail_rep vss sg13_lv_nmos w=4.27u l=0.5u
XNcmin_low tail_rep vcm_in vss vss sg13_lv_nmos w=1.3u l=1u
* 8 pF against the kicks of the sampling switches. With 2 pF each phase edge pulled
* vcm_in down 90 mV and the output common mode ended phi1 10 mV low at ff -40 C.
XCcmin vcm_in vss cap_cmim w=73u l=73u

* splitter gate and CMFB reference
* T6 and T5 copies share one source node over a triode device that sets the Tin drain.
* It is narrow, so the Tin drain follows the raised tail.
* vc_ref has its own branch, so the CMFB charge does not kick vb_split.
XPsplit_top vb_split pref psplit_mid vdd sg13_lv_pmos w=16u l=0.5u
XPsplit psplit_mid pref vdd vdd sg13_lv_pmos w=8u l=1u
XNsplit vb_split vb_split split_src vss sg13_lv_nmos w=12.8u l=1u
XPref_top vc_ref pref pref_mid vdd sg13_lv_pmos w=16u l=0.5u
XPref pref_mid pref vdd vdd sg13_lv_pmos w=8u l=1u
XNref vc_ref vc_ref split_src vss sg13_lv_nmos w=4.6u l=0.35u
XNsplit_low split_src vb_split vss vss sg13_lv_nmos w=2.6u l=2u
XCsplit vb_split vss cap_cmim w=10u l=10u
XCref vc_ref vss cap_cmim w=10u l=10u

* T1 gate, a T1 copy under a T3 copy, 20 of 150 uA
XPsink_top vb_sink pref psink_mid vdd sg13_lv_pmos w=16u l=0.5u
XPsink psink_mid pref vdd vdd sg13_lv_pmos w=8u l=1u
XNsink_cas vb_sink vb_casn sink_copy vss sg13_lv_nmos w=13.3u l=2u
XNsink sink_copy vb_sink vss vss sg13_lv_nmos w=12.8u l=2u

* T3 gate, a weak diode at 10 uA so T1 keeps about 0.2 V of drain
XPcasn_top vb_casn pref pcasn_mid vdd sg13_lv_pmos w=8u l=0.5u
XPcasn pcasn_mid pref vdd vdd sg13_lv_pmos w=4u l=1u
XNcasn vb_casn vb_casn vss vss sg13_lv_nmos w=1u l=2u

* T8 gate, a T8 copy over a weak diode, so T5 keeps 0.2 V of drain when hot
* At 1.08 V and -40 C this stack runs into its PMOS source, which only lowers vb_ffcas a little.
XPffcas_top vb_ffcas pref pffcas_mid vdd sg13_lv_pmos w=16u l=0.5u
XPffcas pffcas_mid pref vdd vdd sg13_lv_pmos w=8u l=1u
XNffcas vb_ffcas vb_ffcas ffcas_low vss sg13_lv_nmos w=4.6u l=0.35u
XNffcas_low ffcas_low ffcas_low vss vss sg13_lv_nmos w=0.5u l=1u

* T7 gate, 20 of 175 uA
XNload_top vb_load ibias nload_mid vss sg13_lv_nmos w=16u l=0.5u
XNload nload_mid ibias vss vss sg13_lv_nmos w=4u l=1u
XPload vb_load vb_load vdd vdd sg13_lv_pmos w=17.8u l=2u

* T2b gate, a T2b copy under a T4 copy, 20 of 190 uA
XNfold_top vb_fold ibias nfold_mid vss sg13_lv_nmos w=16u l=0.5u
XNfold nfold_mid ibias vss vss sg13_lv_nmos w=4u l=1u
XPfold_cas vb_fold vb_casp fold_copy vdd sg13_lv_pmos w=11.7u l=0.5u
XPfold fold_copy vb_fold vdd vdd sg13_lv_pmos w=16.8u l=1u ng=2

* T4 gate, a weak diode at 10 uA so T2 keeps about 0.2 V of drain
XNcasp_top vb_casp ibias ncasp_mid vss sg13_lv_nmos w=8u l=0.5u
XNcasp ncasp_mid ibias vss vss sg13_lv_nmos w=2u l=1u
XPcasp vb_casp vb_casp vdd vdd sg13_lv_pmos w=2u l=2u

* trim DAC reference, 15 uA out of ib_dac
XNdac_top ib_dac ibias ndac_mid vss sg13_lv_nmos w=12.6u l=0.5u
XNdac ndac_mid ibias vss vss sg13_lv_nmos w=3.15u l=1u

* output common mode, two equal PMOS diodes each in its own well
XPcm_top vcm_out vcm_out vdd vdd sg13_lv_pmos w=2u l=2u
XPcm_bot vss vss vcm_out vcm_out sg13_lv_pmos w=2u l=2u
XCcm vcm_out vss cap_cmim w=18u l=18u
.ends bias
