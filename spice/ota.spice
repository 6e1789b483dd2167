* ==============================================================================
* ota.spice                 Folded-cascode OTA, PMOS input
* ==============================================================================

.subckt ota inp inn outp outn cmfb ibias vbn vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* The PMOS unit is 3.45u/8u for 0.5 uA of OTA1, one 3.45 um finger: at this
* density the sources' saturation voltage and the cascode's fit under the
* 0.73 V output at 1.08 V and 70 C with bcs passives (design failures, 20).
* Every PMOS mirror and NMOS sink uses the same finger width as its reference,
* because the kit's model drifts with finger width; the half-finger replicas
* are the exception, where a few millivolts do not matter.
*
* vcn is a diode-connected copy of the NMOS cascode, at its length and current
* density, standing on an rppd resistor. The fold node then sits at the
* resistor's drop. The bias current is a beta multiplier on rppd, so that drop
* is PTAT and free of the sheet-resistance corner, as are the degeneration drop
* and the sink's saturation voltage that it must cover.

xmpb   ibias ibias vdd   vdd   sg13_lv_pmos w=13.8u l=8u ng=4 as=4.692p ad=4.692p ps=28.28u pd=28.28u   $ diode, four 0.5 uA units
xmpn   vbn   ibias vdd   vdd   sg13_lv_pmos w=3.45u l=8u ng=1 as=1.173p ad=1.173p ps=7.58u pd=7.58u     $ one unit into the vbn diode
xmpc   vcn   ibias vdd   vdd   sg13_lv_pmos w=3.45u l=8u ng=1 as=1.173p ad=1.173p ps=7.58u pd=7.58u     $ one unit into the vcn replica
xmnb   vbn   vbn   nrep  vss   sg13_lv_nmos w=1.89u l=4u ng=1 as=0.643p ad=0.643p ps=4.46u pd=4.46u    $ half a sink finger, 1/46
xmnr   vcp   vbn   nrep  vss   sg13_lv_nmos w=1.89u l=4u ng=1 as=0.643p ad=0.643p ps=4.46u pd=4.46u    $ second replica, feeds the vcp diode
xrrep  nrep  vss   vss  rppd w=0.5u l=154u b=0                                                           $ 80k, 23 of the sink resistor
xmncr  vcn   vcn   fcas  vss   sg13_lv_nmos w=1.23u l=0.5u ng=1 as=0.418p ad=0.418p ps=3.14u pd=3.14u   $ half a cascode finger, 1/24 of xm5
xrcas  fcas  vss   vss  rppd w=0.5u l=820u b=0                                                           $ 430k, fold node 0.19 V (ota bench, ss_cold) to 0.28 V (ff_hot)
xmpcd  vcp   vcp   vdd   vdd   sg13_lv_pmos w=0.77u l=8u ng=1 as=0.262p ad=0.262p ps=2.22u pd=2.22u    $ weak diode, top source Vds 0.26 V (ota bench, ss_hot)

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
* The pair is short and wide: deep weak inversion gives the most gm for the
* least gate capacitance on the summing node, which weights all of OTA1's noise.

xmt    tail  ibias vdd   vdd   sg13_lv_pmos w=151.8u l=8u ng=44 as=51.61p ad=51.61p ps=304.3u pd=304.3u $ 44 units, gm for the linear part of the phase-2 settling
xm1    foldp inp   tail  tail  sg13_lv_pmos w=350u l=0.7u ng=140 as=119p ad=119p ps=700.7u pd=700.7u   $ gm/ID 29, noise against Cgs
xm2    foldn inn   tail  tail  sg13_lv_pmos w=350u l=0.7u ng=140 as=119p ad=119p ps=700.7u pd=700.7u   $ gm/ID 29, noise against Cgs

* ------------------------------------------------------------------------------
* Fold sinks and NMOS cascodes
* ------------------------------------------------------------------------------

xm3    foldp cmfb  srcp  vss   sg13_lv_nmos w=87.16u l=4u ng=23 as=29.63p ad=29.63p ps=175.0u pd=175.0u $ 23 uA at gm/ID 18, long for flicker
xm4    foldn cmfb  srcn  vss   sg13_lv_nmos w=87.16u l=4u ng=23 as=29.63p ad=29.63p ps=175.0u pd=175.0u $ 23 uA at gm/ID 18, long for flicker
xr3    srcp  vss   vss  rppd w=2u l=26.43u b=0                                                           $ 3.5k, 80 mV, degeneration for noise
xr4    srcn  vss   vss  rppd w=2u l=26.43u b=0                                                           $ 3.5k, 80 mV, degeneration for noise
xm5    outn  vcn   foldp vss   sg13_lv_nmos w=29.52u l=0.5u ng=12 as=10.04p ad=10.04p ps=59.72u pd=59.72u  $ gm/ID 25, low Vdsat for swing
xm6    outp  vcn   foldn vss   sg13_lv_nmos w=29.52u l=0.5u ng=12 as=10.04p ad=10.04p ps=59.72u pd=59.72u  $ gm/ID 25, low Vdsat for swing

* ------------------------------------------------------------------------------
* PMOS sources and cascodes
* ------------------------------------------------------------------------------

xm7    topn  ibias vdd   vdd   sg13_lv_pmos w=82.8u l=8u ng=24 as=28.15p ad=28.15p ps=166.3u pd=166.3u  $ 24 units, 12 uA of phase-2 slew, gm/ID 10 and long for noise
xm8    topp  ibias vdd   vdd   sg13_lv_pmos w=82.8u l=8u ng=24 as=28.15p ad=28.15p ps=166.3u pd=166.3u  $ 24 units, 12 uA of phase-2 slew, gm/ID 10 and long for noise
xm9    outn  vcp   topn  vdd   sg13_lv_pmos w=32.16u l=0.5u ng=12 as=10.93p ad=10.93p ps=65.0u pd=65.0u    $ gm/ID 20, low Vdsat for 1.08 V
xm10   outp  vcp   topp  vdd   sg13_lv_pmos w=32.16u l=0.5u ng=12 as=10.93p ad=10.93p ps=65.0u pd=65.0u    $ gm/ID 20, low Vdsat for 1.08 V

.ends ota
