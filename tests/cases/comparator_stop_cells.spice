* ==============================================================================
* comparator_stop_cells.spice  Frozen clkgen and comparator of the stop case
* ==============================================================================
* Frozen copies of spice/clkgen.spice and spice/comparator.spice as they stood
* when this case was made. They are kept unchanged so that the case keeps
* stopping in ngspice whatever the project's own cells become.

* ==============================================================================
* clkgen.spice              Phase buffers, delayed phases and DAC selects
* ==============================================================================

.subckt clkgen ph1_in ph2_in bs bsb en cal p1 p1b p1d p1db p2 p2b p2d p2db p1c p2c
+ dn1 dn0 dpb1 dpb0 clk rst vdd vss

* ------------------------------------------------------------------------------
* Phase 1
* ------------------------------------------------------------------------------

* p1b is the first stage's own output, one gate ahead of p1.
xm1  p1b   ph1_in vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ p1b 25 fF plus four gates
xm2  p1b   ph1_in vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ p1b 25 fF plus four gates
xm3  p1    p1b    vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ p1 60 fF
xm4  p1    p1b    vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ p1 60 fF

* delayed fall
* The pull-down of m1 goes through R and C so that p1d falls about 1.6 ns after p1 (tt), while it rises with p1.
xm5  m1    p1b    vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ charges the delay cap only
xm6  r1    p1b    vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ small against the resistor
xr1  m1    r1     vss       rppd w=0.5u l=108u b=0                                                       $ delay R, low TC poly
xc1  m1    vss               cap_cmim w=3u l=3u                                                            $ delay C, 14 fF
xm7  p1db  m1     vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ p1db 25 fF on a slow ramp
xm8  p1db  m1     vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ p1db 25 fF on a slow ramp
xm9  p1d   p1db   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ p1d 60 fF
xm10 p1d   p1db   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ p1d 60 fF

* ------------------------------------------------------------------------------
* Phase 2
* ------------------------------------------------------------------------------

xm11 p2b   ph2_in vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ as xm1
xm12 p2b   ph2_in vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ as xm2
xm13 p2    p2b    vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ p2 60 fF
xm14 p2    p2b    vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ p2 60 fF

* delayed fall
xm15 m2    p2b    vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as xm5
xm16 r2    p2b    vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as xm6
xr2  m2    r2     vss       rppd w=0.5u l=108u b=0                                                       $ as xr1
xc2  m2    vss               cap_cmim w=3u l=3u                                                            $ as xc1
xm17 p2db  m2     vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ as xm7
xm18 p2db  m2     vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ as xm8
xm19 p2d   p2db   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ p2d 60 fF plus DAC NANDs
xm20 p2d   p2db   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ p2d 60 fF plus DAC NANDs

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

xm43 clk   p1b    vdd  vdd  sg13_lv_pmos w=0.3u l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ 1 ns clk edge, soft on the comparator
xm44 clk   p1b    vss  vss  sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 1 ns clk edge, soft on the comparator
xm45 rst   en     vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static level
xm46 rst   en     vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static level

.ends clkgen

* ==============================================================================
* comparator.spice          StrongARM comparator with SR latch
* ==============================================================================

.subckt comparator x2_p x2_n clk bs bsb vdd vss

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------

* NMOS input pair because the 0.55 V common mode leaves PMOS too little Vsg at 1.08 V, cold.
* The tail and reset devices are long and weak on purpose: a soft evaluation and reset cost ngspice far
* fewer Newton iterations than sharp ones, and the decision still takes under 3 ns at ss_cold.
xm0  tail  clk   vss   vss  sg13_lv_nmos w=0.3u l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ soft onset, 2.7 ns decision at ss_cold
xm1  dip   x2_p  tail  vss  sg13_lv_nmos w=0.6u l=0.5u  ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 7 mV offset sigma against kickback
xm2  din   x2_n  tail  vss  sg13_lv_nmos w=0.6u l=0.5u  ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ matches xm1
xm3  lp    ln    dip   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ latch NMOS, speed
xm4  ln    lp    din   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ matches xm3
xm5  lp    ln    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ latch PMOS, restores high side
xm6  ln    lp    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ matches xm5

* reset
* The inner nodes are reset as well, so no charge of the last decision is left (hysteresis).
* They reset faster than lp and ln: otherwise the losing output dips through xm3/xm4 into a
* still-low inner node as the winner rises, and the dip flips the SR latch (seen at ff_hot).
xm7  lp    clk   vdd   vdd  sg13_lv_pmos w=0.5u l=0.5u  ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ 84 ns of reset, weak and soft
xm8  ln    clk   vdd   vdd  sg13_lv_pmos w=0.5u l=0.5u  ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ matches xm7
xm9  dip   clk   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ inner reset, fast
xm10 din   clk   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ matches xm9

* kickback compensation
* Each dummy is a MOS capacitor from the input to clk. Its channel charge leaves as clk rises, when the
* input device draws charge from x2. Half the input's gate area cancels best, because the dummy acts
* on the first part of the clock edge, ahead of the input pair.
xm11 clk   x2_p  clk   vss  sg13_lv_nmos w=0.3u l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ half of xm1, best cancellation
xm12 clk   x2_n  clk   vss  sg13_lv_nmos w=0.3u l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ matches xm11


* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------

* Inverters isolate the StrongARM from the latch state, whose load would otherwise favour the
* previous decision. Their low threshold keeps the common-mode sag at evaluation from setting both.
xm13 set   lp    vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, low threshold
xm14 set   lp    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ drives two latch gates
xm15 reset ln    vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches xm13
xm16 reset ln    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ matches xm14

* The NOR latch holds while both inputs are low in reset, and drives bs and bsb itself.
xm17 sb    reset vdd   vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ series pair, bs 15 fF
xm18 bs    bsb   sb    vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ series pair, bs 15 fF
xm19 bs    reset vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ bs 15 fF
xm20 bs    bsb   vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ feedback
xm21 sbb   set   vdd   vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ matches xm17
xm22 bsb   bs    sbb   vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ matches xm18
xm23 bsb   set   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ matches xm19
xm24 bsb   bs    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches xm20

.ends comparator
