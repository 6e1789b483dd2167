* ==============================================================================
* ota2.spice                Second-integrator folded-cascode OTA, PMOS input
* ==============================================================================

.subckt ota2 inp inn outp outn cmfb ibias vbn vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* The PMOS unit is 1.43u/4u for 0.5 uA. The three bias branches run at a
* quarter unit each. Their PMOS sources are 0.3 um wide rather than a quarter
* finger, because a narrow device carries more than its width says.
*
* vcn is a diode-connected copy of the NMOS cascode on a level resistor, as in
* OTA1. The fold sinks carry no degeneration, which leaves a wide window for
* the fold node, so rhigh serves there in spite of its temperature coefficient
* and keeps the resistor small.

xmpb   ibias ibias vdd   vdd   sg13_lv_pmos w=1.43u l=4u ng=1 as=0.486p ad=0.486p ps=3.54u pd=3.54u        $ diode, one 0.5 uA unit
xmpn   vbn   ibias vdd   vdd   sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u         $ quarter unit into the vbn diode
xmpc   vcn   ibias vdd   vdd   sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u         $ quarter unit into the vcn replica
xmnb   vbn   vbn   vss   vss   sg13_lv_nmos w=0.47u l=4u ng=1 as=0.16p ad=0.16p ps=1.62u pd=1.62u          $ sink replica, 1/38
xmnr   vcp   vbn   vss   vss   sg13_lv_nmos w=0.47u l=4u ng=1 as=0.16p ad=0.16p ps=1.62u pd=1.62u          $ second replica, feeds the vcp diode
xmncr  vcn   vcn   fcas  vss   sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u           $ cascode replica, 1/20 of xm5
xrcas  fcas  vss   vss  rhigh w=0.5u l=490u b=0                                                            $ 1.4M, fold node 0.19 V (ota bench, ss_cold) to 0.22 V (ss_hot)
xmpcd  vcp   vcp   vdd   vdd   sg13_lv_pmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u         $ weak diode, top source Vdsat + 40 mV

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
* In band, OTA2's input noise reaches the modulator input at about 0.3 of its
* value, through the first integrator's gain, so a small pair serves and keeps
* the summing node light.

xmt    tail  ibias vdd   vdd   sg13_lv_pmos w=12.87u l=4u ng=9 as=4.376p ad=4.376p ps=26.42u pd=26.42u     $ 9 units
xm1    foldp inp   tail  tail  sg13_lv_pmos w=22.5u l=0.7u ng=9 as=7.65p ad=7.65p ps=45.68u pd=45.68u      $ gm/ID 25, 38 nV a device in band
xm2    foldn inn   tail  tail  sg13_lv_pmos w=22.5u l=0.7u ng=9 as=7.65p ad=7.65p ps=45.68u pd=45.68u      $ gm/ID 25, 38 nV a device in band

* ------------------------------------------------------------------------------
* Fold sinks and NMOS cascodes
* ------------------------------------------------------------------------------

xm3    foldp cmfb  vss   vss   sg13_lv_nmos w=18u l=4u ng=4 as=6.12p ad=6.12p ps=36.68u pd=36.68u          $ 4.75 uA at gm/ID 18
xm4    foldn cmfb  vss   vss   sg13_lv_nmos w=18u l=4u ng=4 as=6.12p ad=6.12p ps=36.68u pd=36.68u          $ 4.75 uA at gm/ID 18
xm5    outn  vcn   foldp vss   sg13_lv_nmos w=10u l=1u ng=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u            $ gm/ID 25, long for gain
xm6    outp  vcn   foldn vss   sg13_lv_nmos w=10u l=1u ng=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u            $ gm/ID 25, long for gain

* ------------------------------------------------------------------------------
* PMOS sources and cascodes
* ------------------------------------------------------------------------------

xm7    topn  ibias vdd   vdd   sg13_lv_pmos w=7.15u l=4u ng=5 as=2.431p ad=2.431p ps=14.98u pd=14.98u      $ 5 units, gm/ID 10
xm8    topp  ibias vdd   vdd   sg13_lv_pmos w=7.15u l=4u ng=5 as=2.431p ad=2.431p ps=14.98u pd=14.98u      $ 5 units, gm/ID 10
xm9    outn  vcp   topn  vdd   sg13_lv_pmos w=7.5u l=0.5u ng=3 as=2.55p ad=2.55p ps=15.68u pd=15.68u       $ gm/ID 20
xm10   outp  vcp   topp  vdd   sg13_lv_pmos w=7.5u l=0.5u ng=3 as=2.55p ad=2.55p ps=15.68u pd=15.68u       $ gm/ID 20

.ends ota2
