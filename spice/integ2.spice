* ==============================================================================
* integ2.spice              Second integrator capacitors and switches
* ==============================================================================
* Same orientation as the first integrator: x2 moves by
* (Cs2*dx1 + Cd2*(VCMD - Vref))/Ci2 on each side.

.subckt integ2 x1_p x1_n vg2_p vg2_n x2_p x2_n vcmi vcmd vrefp vrefn
+ p1 p1d p1db p2 p2d p2db dn1 dn0 dpb1 dpb0 rst vdd vss

* ------------------------------------------------------------------------------
* Shared top plate of Cs2 and Cd2
* ------------------------------------------------------------------------------
xmtr_p    stop_p p1 vcmi  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ 0.33 pF, 3 ns at ss_cold
xmtr_n    stop_n p1 vcmi  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as the p side
xmtg_p    stop_p p2 vg2_p vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ top plate to vg2, 0.33 pF
xmtg_n    stop_n p2 vg2_n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as the p side

* ------------------------------------------------------------------------------
* Sampling capacitor Cs2
* ------------------------------------------------------------------------------
xcs2_p    stop_p sbot_p cap_cmim w=12.86u l=12.86u               $ 0.25 pF, a2 = Cs2/Ci2 = 0.5
xcs2_n    stop_n sbot_n cap_cmim w=12.86u l=12.86u               $ 0.25 pF
xmss_p    sbot_p p1d  x1_p vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ transmission gate, x1 spans 0.2 to 0.9 V
xmssp_p   sbot_p p1db x1_p vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ PMOS half, wider for the low-mobility side
xmss_n    sbot_n p1d  x1_n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as the p side
xmssp_n   sbot_n p1db x1_n vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as the p side
* Left plates shorted in phase 2, so only the difference of x1 is integrated.
xmsq      sbot_p p2d  sbot_n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ left plates shorted in phase 2
xmsqp     sbot_p p2db sbot_n vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ PMOS half of the short

* ------------------------------------------------------------------------------
* DAC capacitor Cd2
* ------------------------------------------------------------------------------
xcd2_p    stop_p dbot_p cap_cmim w=7.25u l=7.25u                 $ 80 fF, b2 = 0.16
xcd2_n    stop_n dbot_n cap_cmim w=7.25u l=7.25u                 $ 80 fF
* Transmission gate back to VCMD, as for Cd1: the PMOS brings the plate down
* from VREFP and the NMOS settles it near VCMD.
xmdm_p    dbot_p p1d  vcmd  vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ 44 kOhm at 0.5 V, ss_cold: 80 fF to 0.1% in the phase
xmdmp_p   dbot_p p1db vcmd  vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u    $ pulls the plate down from VREFP
xmdm_n    dbot_n p1d  vcmd  vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as the p side
xmdmp_n   dbot_n p1db vcmd  vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ as the p side
xmdp_p    dbot_p dpb1 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ PMOS to VREFP, 80 fF only
xmdp_n    dbot_n dpb0 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ as the p side
xmdn_p    dbot_p dn0  vrefn vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ NMOS to VREFN, 80 fF only
xmdn_n    dbot_n dn1  vrefn vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ as the p side

* ------------------------------------------------------------------------------
* Integrating capacitor and reset
* ------------------------------------------------------------------------------
xci2_p    vg2_p x2_p cap_cmim w=18.2u l=18.2u                    $ 0.5 pF
xci2_n    vg2_n x2_n cap_cmim w=18.2u l=18.2u                    $ 0.5 pF
xmrg_p    vg2_p rst vcmi vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ reset holds the OTA inputs at VCMI
xmrg_n    vg2_n rst vcmi vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as the p side
xmrx      x2_p rst x2_n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ and clears the output difference

cw_vg2_p  vg2_p vss 5f                                           $ wire estimate
cw_vg2_n  vg2_n vss 5f                                           $ wire estimate
cw_x2_p   x2_p vss 10f                                           $ wire estimate, to comparator and Cr
cw_x2_n   x2_n vss 10f                                           $ wire estimate, to comparator and Cr
.ends integ2
