* ==============================================================================
* bias.spice                Beta-multiplier bias with start-up
* ==============================================================================

.subckt bias en ibias1 ibias2 vdd vss

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
* Every NMOS runs at one current per 1 um finger, so the cascodes hold the drains
* of xm2, xm9 and xm10 near ngate, where xm1 sits. The kit NMOS gains 2 to 3 % of
* current per 0.1 V of drain in weak inversion even at L = 12 um, so length alone
* leaves the outputs moving by about 7 % over the supply range.
xm1  ngate  ngate  vss    vss  sg13_lv_nmos w=5u  l=4u ng=5  as=1.7p  ad=1.7p  ps=12.04u pd=12.04u $ 5 fingers, 1.25 uA diode
xm2  drain2 ngate  source vss  sg13_lv_nmos w=20u l=4u ng=20 as=6.8p  ad=6.8p  ps=48.16u pd=48.16u $ 20 fingers, K = 4
xm3  ncas   pgate  vdd    vdd  sg13_lv_pmos w=4u  l=4u ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ long L against supply
xm4  pgate  pgate  vdd    vdd  sg13_lv_pmos w=4u  l=4u ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ matches xm3
xm11 ncas   ncas   ngate  vss  sg13_lv_nmos w=5u  l=1u ng=5  as=1.7p  ad=1.7p  ps=12.04u pd=12.04u $ cascode bias diode, as xm1
xm12 pgate  ncas   drain2 vss  sg13_lv_nmos w=20u l=1u ng=20 as=6.8p  ad=6.8p  ps=48.16u pd=48.16u $ cascode, as xm2
xr1  source vss    vss    rppd w=0.5u l=88u b=0                                                      $ sets 1.25 uA

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
xm5  pgate  en     vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ only pulls pgate to vdd

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* The pull-up draws from en rather than vdd, so nothing flows while disabled.
xm6  kick   ngate  vss    vss  sg13_lv_nmos w=1u    l=4u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ sinks far more than xm7
xm7  kick   ncas   en     vdd  sg13_lv_pmos w=0.15u l=60u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, 10 to 50 nA
xm8  pgate  kick   ngate  vss  sg13_lv_nmos w=0.5u  l=0.5u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ kicks both gates

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
xm9  drain9  ngate vss     vss sg13_lv_nmos w=8u l=4u ng=8 as=2.72p ad=2.72p ps=19.26u pd=19.26u $ 8 fingers, 2 uA to OTA1
xm13 ibias1  ncas  drain9  vss sg13_lv_nmos w=8u l=1u ng=8 as=2.72p ad=2.72p ps=19.26u pd=19.26u $ cascode, as xm9
xm10 drain10 ngate vss     vss sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.68p ps=4.8u   pd=4.8u   $ 2 fingers, 0.5 uA to OTA2
xm14 ibias2  ncas  drain10 vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.68p ps=4.8u   pd=4.8u   $ cascode, as xm10
cw1  ibias1  vss   20f                                                                           $ wire estimate to OTA1
cw2  ibias2  vss   20f                                                                           $ wire estimate to OTA2

.ends bias
