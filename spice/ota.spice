* ==============================================================================
* ota.spice                 Folded-cascode OTA, PMOS input
* ==============================================================================

.subckt ota inp inn outp outn cmfb ibias vbn vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* The PMOS unit is 1.725u/8u for 0.5 uA of OTA1, drawn as 3.45 um fingers.
* Every PMOS mirror and NMOS sink uses the same finger width as its reference,
* because the kit's model drifts with finger width; the two half-unit bias
* branches are the exception, where a few percent do not matter.

xmpb   ibias ibias vdd   vdd   sg13_lv_pmos w=6.9u l=8u ng=2 as=2.346p ad=2.346p ps=14.48u pd=14.48u    $ diode, four 0.5 uA units
xmpn   vbn   ibias vdd   vdd   sg13_lv_pmos w=1.725u l=8u ng=1 as=0.587p ad=0.587p ps=4.13u pd=4.13u   $ one unit into the vbn diode
xmpc   vcn   ibias vdd   vdd   sg13_lv_pmos w=1.725u l=8u ng=1 as=0.587p ad=0.587p ps=4.13u pd=4.13u   $ one unit into the vcn diode
xmnb   vbn   vbn   nrep  vss   sg13_lv_nmos w=1.89u l=4u ng=1 as=0.643p ad=0.643p ps=4.46u pd=4.46u    $ half a sink finger, 1/38
xmnr   vcp   vbn   nrep  vss   sg13_lv_nmos w=1.89u l=4u ng=1 as=0.643p ad=0.643p ps=4.46u pd=4.46u    $ second replica, feeds the vcp diode
xrrep  nrep  vss   vss  rppd w=0.5u l=154u b=0                                                           $ 80k, 19 of the sink resistor
xmncd  vcn   vcn   vss   vss   sg13_lv_nmos w=0.2u l=12u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u    $ weak diode, fold node + cascode Vgs, holds OTA2's sinks
xmpcd  vcp   vcp   vdd   vdd   sg13_lv_pmos w=0.77u l=8u ng=1 as=0.262p ad=0.262p ps=2.22u pd=2.22u    $ weak diode, top source Vdsat + 40 mV

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
* The pair is short and wide: deep weak inversion gives the most gm for the
* least gate capacitance on the summing node, which weights all of OTA1's noise.

xmt    tail  ibias vdd   vdd   sg13_lv_pmos w=62.1u l=8u ng=18 as=21.11p ad=21.11p ps=124.9u pd=124.9u  $ 36 units, Vdsat 0.22 leaves 0.4 V at ss_cold
xm1    foldp inp   tail  tail  sg13_lv_pmos w=350u l=0.7u ng=140 as=119p ad=119p ps=700.7u pd=700.7u   $ gm/ID 29, noise against Cgs
xm2    foldn inn   tail  tail  sg13_lv_pmos w=350u l=0.7u ng=140 as=119p ad=119p ps=700.7u pd=700.7u   $ gm/ID 29, noise against Cgs

* ------------------------------------------------------------------------------
* Fold sinks and NMOS cascodes
* ------------------------------------------------------------------------------

xm3    foldp cmfb  srcp  vss   sg13_lv_nmos w=72u l=4u ng=19 as=24.48p ad=24.48p ps=144.7u pd=144.7u    $ 19 uA at gm/ID 18, long for flicker
xm4    foldn cmfb  srcn  vss   sg13_lv_nmos w=72u l=4u ng=19 as=24.48p ad=24.48p ps=144.7u pd=144.7u    $ 19 uA at gm/ID 18, long for flicker
xr3    srcp  vss   vss  rppd w=2u l=32u b=0                                                              $ 4.2k, 80 mV, degeneration for noise
xr4    srcn  vss   vss  rppd w=2u l=32u b=0                                                              $ 4.2k, 80 mV, degeneration for noise
xm5    outn  vcn   foldp vss   sg13_lv_nmos w=12.3u l=0.5u ng=5 as=4.182p ad=4.182p ps=25.28u pd=25.28u  $ gm/ID 22, low Vdsat for swing
xm6    outp  vcn   foldn vss   sg13_lv_nmos w=12.3u l=0.5u ng=5 as=4.182p ad=4.182p ps=25.28u pd=25.28u  $ gm/ID 22, low Vdsat for swing

* ------------------------------------------------------------------------------
* PMOS sources and cascodes
* ------------------------------------------------------------------------------

xm7    topn  ibias vdd   vdd   sg13_lv_pmos w=34.5u l=8u ng=10 as=11.73p ad=11.73p ps=69.68u pd=69.68u  $ 20 units, gm/ID 8 and long for noise
xm8    topp  ibias vdd   vdd   sg13_lv_pmos w=34.5u l=8u ng=10 as=11.73p ad=11.73p ps=69.68u pd=69.68u  $ 20 units, gm/ID 8 and long for noise
xm9    outn  vcp   topn  vdd   sg13_lv_pmos w=13.4u l=0.5u ng=5 as=4.556p ad=4.556p ps=27.48u pd=27.48u  $ gm/ID 16
xm10   outp  vcp   topp  vdd   sg13_lv_pmos w=13.4u l=0.5u ng=5 as=4.556p ad=4.556p ps=27.48u pd=27.48u  $ gm/ID 16

.ends ota
