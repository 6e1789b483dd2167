* ==============================================================================
* clkgen.spice              Phase buffers, delayed phases and DAC selects
* ==============================================================================

.subckt clkgen ph1_in ph2_in bs bsb en cal p1 p1b p1d p1db p2 p2b p2d p2db p1c p2c
+ dn1 dn0 dpb1 dpb0 clk rst vdd vss

* ------------------------------------------------------------------------------
* Phase 1
* ------------------------------------------------------------------------------

* p1b is the first stage's own output, one gate ahead of p1.
xm1  p1b   ph1_in vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ p1b 25 fF plus three gates
xm2  p1b   ph1_in vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ p1b 25 fF plus three gates
xm3  p1    p1b    vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ p1 60 fF
xm4  p1    p1b    vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ p1 60 fF

* delayed fall
* The pull-down of m1 goes through R and C so that p1d falls about 1.4 ns after p1 (tt), while it rises with p1.
xm5  m1    p1b    vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ charges the delay cap only
xm6  r1    p1b    vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ small against the resistor
xr1  m1    r1     vss       rppd w=0.5u l=108u b=0                                                       $ delay R, low TC poly
xc1  m1    vss               cap_cmim w=2.2u l=2.2u                                                            $ delay C, 7.6 fF
xm7  p1db  m1     vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u  $ p1db 85 fF, high threshold on the slow ramp
xm8  p1db  m1     vss  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ weak against xm7, falls on the fast m1 rise
xm9  p1d   p1db   vdd  vdd  sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ p1d 90 fF
xm10 p1d   p1db   vss  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ p1d 90 fF

* ------------------------------------------------------------------------------
* Phase 2
* ------------------------------------------------------------------------------

xm11 p2b   ph2_in vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ as xm1
xm12 p2b   ph2_in vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ as xm2
xm13 p2    p2b    vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ p2 60 fF and the clk inverter
xm14 p2    p2b    vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ p2 60 fF and the clk inverter

* delayed fall
xm15 m2    p2b    vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as xm5
xm16 r2    p2b    vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as xm6
xr2  m2    r2     vss       rppd w=0.5u l=108u b=0                                                       $ as xr1
xc2  m2    vss               cap_cmim w=2.2u l=2.2u                                                            $ as xc1
xm17 p2db  m2     vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u  $ as xm7
xm18 p2db  m2     vss  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ as xm8
xm19 p2d   p2db   vdd  vdd  sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ p2d 90 fF plus DAC NANDs
xm20 p2d   p2db   vss  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ p2d 90 fF plus DAC NANDs

* ------------------------------------------------------------------------------
* Calibration copies
* ------------------------------------------------------------------------------

* p1c = p1 or cal, p2c = p2 and not cal
xm21 calb  cal    vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static level
xm22 calb  cal    vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static level
xm23 p1c   p1b    vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ p1c 40 fF
xm24 p1c   calb   vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static in normal use
xm25 p1c   p1b    sc1  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ series pair, 40 fF
xm26 sc1   calb   vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ series pair, 40 fF
xm27 sc2   cal    vdd  vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ series pair, 40 fF
xm28 p2c   p2b    sc2  vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ series pair, 40 fF
xm29 p2c   p2b    vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ p2c 40 fF
xm30 p2c   cal    vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static in normal use

* ------------------------------------------------------------------------------
* DAC selects
* ------------------------------------------------------------------------------

* bs settles in phase 1 while p2d is low, so the selects cannot glitch.
xm31 dpb1  p2d    vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ dpb1 30 fF plus one gate
xm32 dpb1  bs     vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ dpb1 30 fF plus one gate
xm33 dpb1  p2d    sd1  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ series pair
xm34 sd1   bs     vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ series pair
xm35 dn1   dpb1   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ dn1 30 fF
xm36 dn1   dpb1   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ dn1 30 fF
xm37 dpb0  p2d    vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ as xm31
xm38 dpb0  bsb    vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ as xm32
xm39 dpb0  p2d    sd0  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ as xm33
xm40 sd0   bsb    vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ as xm34
xm41 dn0   dpb0   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ as xm35
xm42 dn0   dpb0   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as xm36

* ------------------------------------------------------------------------------
* Comparator clock and reset
* ------------------------------------------------------------------------------

* clk is high while p2 is low: the comparator resets in phase 2 and decides as phase 2 ends,
* with x2 held, then stays decided through phase 1 while its output latch is open.
xm43 clk   p2     vdd  vdd  sg13_lv_pmos w=0.3u l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ 1 ns clk edge, soft on the comparator
xm44 clk   p2     vss  vss  sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 1 ns clk edge, soft on the comparator
xm45 rst   en     vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static level
xm46 rst   en     vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static level

.ends clkgen
