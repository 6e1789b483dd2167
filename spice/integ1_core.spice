* ==============================================================================
* integ1_core.spice         First integrator core with input network and trim
* ==============================================================================
* Non-inverting delaying integrator: a plate sampled at V in phase 1 and
* returned to W in phase 2 moves x1 by C*(V - W)/Ci1 on its own side.
* Capacitors put their top plate (PLUS) on the summing-node side.

.subckt integ1_core lna_p lna_n xin_p xin_n vg_p vg_n x1_p x1_n x2_p x2_n
+ vcmi vcmd vrefp vrefn vtp vtn p1 p1d p1db p2 p2d p2db p1c p2c
+ dn1 dn0 dpb1 dpb0 trim0 trim1 trim2 trim3 trim4 trim5 cal rst vdd vss

* ------------------------------------------------------------------------------
* Coupling network
* ------------------------------------------------------------------------------
* Cs1 switches 72 fF of drawn bottom-plate wiring with it (extracted), so Cc
* is 71.3 pF for a decay of Cc/(fs*(Cs1 + 72 fF)) = 19.5 us, 8.2 kHz.
xcc_p     xin_p lna_p coupling_units                              $ 71.3 pF
xcc_n     xin_n lna_n coupling_units                              $ 71.3 pF

* Back-to-back diode-connected PMOS, each in its own well; far above
* 1/(fs*Cs1) = 390 kOhm for any swing up to full scale.
xmpr1_p   xin_p xin_p prm_p prm_p sg13_lv_pmos w=0.3u l=5u as=0.1p ad=0.1p ps=1.28u pd=1.28u    $ long, Vgs = 0 leakage only
xmpr2_p   vcmi  vcmi  prm_p prm_p sg13_lv_pmos w=0.3u l=5u as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ mirror of xmpr1_p
xmpr1_n   xin_n xin_n prm_n prm_n sg13_lv_pmos w=0.3u l=5u as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ as the p side
xmpr2_n   vcmi  vcmi  prm_n prm_n sg13_lv_pmos w=0.3u l=5u as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ as the p side

* Calibration short, which also precharges Cc
xmcal_p   xin_p cal vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ 1 kOhm on 71.3 pF, 71 ns
xmcal_n   xin_n cal vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as the p side

* ------------------------------------------------------------------------------
* Sampling capacitor Cs1
* ------------------------------------------------------------------------------
* Own top-plate switches on p1c/p2c, so that calibration holds it idle.
xcs1_p    cst_p csb_p main_units8                                 $ 0.5 pF, kT/C and OTA1 noise, a1 = 0.16
xcs1_n    cst_n csb_n main_units8                                 $ 0.5 pF
xms1i_p   csb_p p1d  xin_p vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u   $ 18 kOhm at 0.5 V, ss_cold: 0.5 pF tracks the -6 dBFS peak
xms1ip_p  csb_p p1db xin_p vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u   $ PMOS half for xin above 0.55 V, where the NMOS fades
xms1i_n   csb_n p1d  xin_n vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u   $ as the p side
xms1ip_n  csb_n p1db xin_n vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u   $ as the p side
xms1c_p   csb_p p2d  vcmi  vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ sets the high-pass, keep Ron small
xms1c_n   csb_n p2d  vcmi  vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as the p side
xms1r_p   cst_p p1c  vcmi  vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ top plate, opens first
xms1r_n   cst_n p1c  vcmi  vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as the p side
xms1g_p   cst_p p2c  vg_p  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ gate leakage lands on vg, keep small
xms1g_n   cst_n p2c  vg_n  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as the p side

* ------------------------------------------------------------------------------
* DAC capacitor Cd1 and trim array, one shared top plate a side
* ------------------------------------------------------------------------------
xmdtr_p   dtop_p p1 vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ carries Cd1 and trim
xmdtr_n   dtop_n p1 vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as the p side
xmdtg_p   dtop_p p2 vg_p vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ gate leakage lands on vg
xmdtg_n   dtop_n p2 vg_n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as the p side

xcd1_p    dtop_p dbot_p main_units8                               $ 0.5 pF, full scale 0.8 V with Cd1 = Cs1
xcd1_n    dtop_n dbot_n main_units8                               $ 0.5 pF
* The return to VCMD is a transmission gate. From VREFP the PMOS carries the
* plate down to about 0.6 V; the NMOS, with 0.58 V of gate drive at ss_cold,
* finishes the last 0.1% near VCMD from either side.
xmdm_p    dbot_p p1d  vcmd  vss sg13_lv_nmos w=3.75u l=0.13u as=1.28p ad=1.28p ps=8.18u pd=8.18u $ 12 kOhm at 0.5 V, ss_cold: 0.5 pF to 0.1% in the phase
xmdmp_p   dbot_p p1db vcmd  vdd sg13_lv_pmos w=1.25u l=0.13u as=0.43p ad=0.43p ps=3.18u pd=3.18u $ pulls the plate down from VREFP
xmdm_n    dbot_n p1d  vcmd  vss sg13_lv_nmos w=3.75u l=0.13u as=1.28p ad=1.28p ps=8.18u pd=8.18u $ as the p side
xmdmp_n   dbot_n p1db vcmd  vdd sg13_lv_pmos w=1.25u l=0.13u as=0.43p ad=0.43p ps=3.18u pd=3.18u $ as the p side
* Bit 1 takes the p side to VREFP and the n side to VREFN, so x1 moves against the input.
xmdp_p    dbot_p dpb1 vrefp vdd sg13_lv_pmos w=1.25u l=0.13u as=0.43p ad=0.43p ps=3.18u pd=3.18u $ PMOS, NMOS cannot pass 0.9 V
xmdp_n    dbot_n dpb0 vrefp vdd sg13_lv_pmos w=1.25u l=0.13u as=0.43p ad=0.43p ps=3.18u pd=3.18u $ as the p side
xmdn_p    dbot_p dn0  vrefn vss sg13_lv_nmos w=0.63u l=0.13u as=0.21p ad=0.21p ps=1.94u pd=1.94u $ full gate drive at 0.1 V
xmdn_n    dbot_n dn1  vrefn vss sg13_lv_nmos w=0.63u l=0.13u as=0.21p ad=0.21p ps=1.94u pd=1.94u $ as the p side

* Trim: each bit's capacitor hangs statically on one of two bottom-plate
* rails a side. Rail one returns from VCMD to VTN in phase 2 and rail zero to
* VTP, and the n side is wired the other way round, so one code step is
* 2*Cu*(VTP - VTN)/Cs1 = 0.67 mV at the input. Sharing the rails keeps the
* clocked switches at eight a side whatever the number of bits.
*
* Every rail switch is a transmission gate whose PMOS sits in its own n-well
* tied to VCMD. The rails never leave VCMD +- 32 mV, so no junction is forward
* biased by more than 32 mV, and without the body effect the PMOS conducts
* about as well as the NMOS there (a PMOS in a VDD well is 1 MOhm/um at 0.5 V,
* ss_cold).
xmt1r_p   rail1_p p1d  vcmd vss  sg13_lv_nmos w=0.63u l=0.13u as=0.21p ad=0.21p ps=1.94u pd=1.94u   $ up to 168 fF a rail
xmt1rp_p  rail1_p p1db vcmd vcmd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u   $ 168 fF to 0.1% of 32 mV at ss_cold
xmt1l_p   rail1_p p2d  vtn  vss  sg13_lv_nmos w=0.63u l=0.13u as=0.21p ad=0.21p ps=1.94u pd=1.94u   $ rail one to VTN in phase 2
xmt1lp_p  rail1_p p2db vtn  vcmd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u   $ as xmt1rp_p
xmt0r_p   rail0_p p1d  vcmd vss  sg13_lv_nmos w=0.63u l=0.13u as=0.21p ad=0.21p ps=1.94u pd=1.94u   $ as rail one
xmt0rp_p  rail0_p p1db vcmd vcmd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u   $ as xmt1rp_p
xmt0l_p   rail0_p p2d  vtp  vss  sg13_lv_nmos w=0.63u l=0.13u as=0.21p ad=0.21p ps=1.94u pd=1.94u   $ rail zero to VTP in phase 2
xmt0lp_p  rail0_p p2db vtp  vcmd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u   $ NMOS alone is 100 kOhm/um at VTP, ss_cold
xmt1r_n   rail1_n p1d  vcmd vss  sg13_lv_nmos w=0.63u l=0.13u as=0.21p ad=0.21p ps=1.94u pd=1.94u   $ as the p side
xmt1rp_n  rail1_n p1db vcmd vcmd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u   $ as the p side
xmt1l_n   rail1_n p2d  vtp  vss  sg13_lv_nmos w=0.63u l=0.13u as=0.21p ad=0.21p ps=1.94u pd=1.94u   $ as the p side
xmt1lp_n  rail1_n p2db vtp  vcmd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u   $ as the p side
xmt0r_n   rail0_n p1d  vcmd vss  sg13_lv_nmos w=0.63u l=0.13u as=0.21p ad=0.21p ps=1.94u pd=1.94u   $ as the p side
xmt0rp_n  rail0_n p1db vcmd vcmd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u   $ as the p side
xmt0l_n   rail0_n p2d  vtn  vss  sg13_lv_nmos w=0.63u l=0.13u as=0.21p ad=0.21p ps=1.94u pd=1.94u   $ as the p side
xmt0lp_n  rail0_n p2db vtn  vcmd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u   $ as the p side

* Each bit's switches scale with its capacitor from 3 um at 85 fF, so every
* bit has the same 2.5 ns (ss_cold) in series with its rail, down to the
* 0.15 um minimum. The switches are static, so width costs no clock load;
* at VTP the NMOS is 100 kOhm/um at ss_cold. Each bit's inverter is minimum.

xct0_p    dtop_p tbot0_p cap_cmim w=1.225u l=1.225u         $ 1 unit
xct0_n    dtop_n tbot0_n cap_cmim w=1.225u l=1.225u         $ as the p side
xmi0      bitb0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmip0     bitb0 trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmb01_p   tbot0_p trim0 rail1_p vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ from its bit's capacitor
xmb00_p   tbot0_p bitb0 rail0_p vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmb01_n   tbot0_n trim0 rail1_n vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmb00_n   tbot0_n bitb0 rail0_n vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

xct1_p    dtop_p tbot1_p trim_units2                        $ 2 units
xct1_n    dtop_n tbot1_n trim_units2                        $ as the p side
xmi1      bitb1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmip1     bitb1 trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmb11_p   tbot1_p trim1 rail1_p vss sg13_lv_nmos w=0.19u l=0.13u as=0.0646p ad=0.0646p ps=1.06u pd=1.06u   $ from its bit's capacitor
xmb10_p   tbot1_p bitb1 rail0_p vss sg13_lv_nmos w=0.19u l=0.13u as=0.0646p ad=0.0646p ps=1.06u pd=1.06u
xmb11_n   tbot1_n trim1 rail1_n vss sg13_lv_nmos w=0.19u l=0.13u as=0.0646p ad=0.0646p ps=1.06u pd=1.06u
xmb10_n   tbot1_n bitb1 rail0_n vss sg13_lv_nmos w=0.19u l=0.13u as=0.0646p ad=0.0646p ps=1.06u pd=1.06u

xct2_p    dtop_p tbot2_p trim_units4                        $ 4 units
xct2_n    dtop_n tbot2_n trim_units4                        $ as the p side
xmi2      bitb2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmip2     bitb2 trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmb21_p   tbot2_p trim2 rail1_p vss sg13_lv_nmos w=0.38u l=0.13u as=0.1292p ad=0.1292p ps=1.44u pd=1.44u   $ from its bit's capacitor
xmb20_p   tbot2_p bitb2 rail0_p vss sg13_lv_nmos w=0.38u l=0.13u as=0.1292p ad=0.1292p ps=1.44u pd=1.44u
xmb21_n   tbot2_n trim2 rail1_n vss sg13_lv_nmos w=0.38u l=0.13u as=0.1292p ad=0.1292p ps=1.44u pd=1.44u
xmb20_n   tbot2_n bitb2 rail0_n vss sg13_lv_nmos w=0.38u l=0.13u as=0.1292p ad=0.1292p ps=1.44u pd=1.44u

xct3_p    dtop_p tbot3_p trim_units8                        $ 8 units
xct3_n    dtop_n tbot3_n trim_units8                        $ as the p side
xmi3      bitb3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmip3     bitb3 trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmb31_p   tbot3_p trim3 rail1_p vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u   $ from its bit's capacitor
xmb30_p   tbot3_p bitb3 rail0_p vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xmb31_n   tbot3_n trim3 rail1_n vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xmb30_n   tbot3_n bitb3 rail0_n vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u

xct4_p    dtop_p tbot4_p trim_units16                       $ 16 units
xct4_n    dtop_n tbot4_n trim_units16                       $ as the p side
xmi4      bitb4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmip4     bitb4 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmb41_p   tbot4_p trim4 rail1_p vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ from its bit's capacitor
xmb40_p   tbot4_p bitb4 rail0_p vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmb41_n   tbot4_n trim4 rail1_n vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmb40_n   tbot4_n bitb4 rail0_n vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

xct5_p    dtop_p tbot5_p trim_units32                       $ 32 units
xct5_n    dtop_n tbot5_n trim_units32                       $ as the p side
xmi5      bitb5 trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmip5     bitb5 trim5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmb51_p   tbot5_p trim5 rail1_p vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ from its bit's capacitor
xmb50_p   tbot5_p bitb5 rail0_p vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmb51_n   tbot5_n trim5 rail1_n vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmb50_n   tbot5_n bitb5 rail0_n vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ------------------------------------------------------------------------------
* Resonator capacitor Cr
* ------------------------------------------------------------------------------
* Cross-coupled: the capacitor that lands on vg_p samples x2_n, giving -g*x2.
* Its left plates are shorted together in phase 2, so only the difference
* of x2 moves charge.
xcr_p     crt_p crb_p cap_cmim w=1.99u l=1.99u                   $ 6.26 fF, g = Cr/Ci1 = 2e-3
xcr_n     crt_n crb_n cap_cmim w=1.99u l=1.99u                   $ 6.26 fF
xmcrs_p   crb_p p1d  x2_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u     $ transmission gate, x2 reaches 0.75 V
xmcrsp_p  crb_p p1db x2_n vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ PMOS half, x2 up to 0.75 V
xmcrs_n   crb_n p1d  x2_p vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ as the p side
xmcrsp_n  crb_n p1db x2_p vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ as the p side
xmcrq     crb_p p2d  crb_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u     $ left plates shorted
xmcrqp    crb_p p2db crb_n vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ PMOS half of the short
xmcrr_p   crt_p p1c  vcmi vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u      $ idle with Cs1 during calibration
xmcrr_n   crt_n p1c  vcmi vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ as the p side
xmcrg_p   crt_p p2c  vg_p vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u  $ minimum, 6 fF
xmcrg_n   crt_n p2c  vg_n vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u   $ as the p side

* ------------------------------------------------------------------------------
* Integrating capacitor and reset
* ------------------------------------------------------------------------------
xci1_p    vg_p x1_p main_units50                                  $ 3.125 pF, a1 = Cs1/Ci1 = 0.16
xci1_n    vg_n x1_n main_units50                                  $ 3.125 pF
xmrg_p    vg_p rst vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ reset holds the OTA inputs at VCMI
xmrg_n    vg_n rst vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as the p side
xmrx      x1_p rst x1_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ and clears the output difference
.ends integ1_core

* ------------------------------------------------------------------------------
* Capacitor units
* ------------------------------------------------------------------------------
* Each capacitor is drawn as separate units of one size, so the layout's
* ratios and each unit's own mismatch draw are simulated. Copies made with m
* would share one draw.

.subckt main_units2 plus minus
xu1       plus minus cap_cmim w=6.4u l=6.4u                      $ 62.46 fF, Cs1/8
xu2       plus minus cap_cmim w=6.4u l=6.4u
.ends main_units2

.subckt main_units8 plus minus
xu1       plus minus main_units2
xu2       plus minus main_units2
xu3       plus minus main_units2
xu4       plus minus main_units2
.ends main_units8

.subckt main_units50 plus minus
xu1       plus minus main_units8
xu2       plus minus main_units8
xu3       plus minus main_units8
xu4       plus minus main_units8
xu5       plus minus main_units8
xu6       plus minus main_units8
xu7       plus minus main_units2
.ends main_units50

.subckt trim_units2 plus minus
xu1       plus minus cap_cmim w=1.225u l=1.225u                  $ 2.45 fF, 2.66 fF with its drawn fringe
xu2       plus minus cap_cmim w=1.225u l=1.225u
.ends trim_units2

.subckt trim_units4 plus minus
xu1       plus minus trim_units2
xu2       plus minus trim_units2
.ends trim_units4

.subckt trim_units8 plus minus
xu1       plus minus trim_units4
xu2       plus minus trim_units4
.ends trim_units8

.subckt trim_units16 plus minus
xu1       plus minus trim_units8
xu2       plus minus trim_units8
.ends trim_units16

.subckt trim_units32 plus minus
xu1       plus minus trim_units16
xu2       plus minus trim_units16
.ends trim_units32

* 72.6 um is under the 5625 um2 that one MIM may cover
.subckt coupling_units plus minus
xu1       plus minus cap_cmim w=72.6u l=72.6u                    $ 7.92 pF
xu2       plus minus cap_cmim w=72.6u l=72.6u
xu3       plus minus cap_cmim w=72.6u l=72.6u
xu4       plus minus cap_cmim w=72.6u l=72.6u
xu5       plus minus cap_cmim w=72.6u l=72.6u
xu6       plus minus cap_cmim w=72.6u l=72.6u
xu7       plus minus cap_cmim w=72.6u l=72.6u
xu8       plus minus cap_cmim w=72.6u l=72.6u
xu9       plus minus cap_cmim w=72.6u l=72.6u
.ends coupling_units
