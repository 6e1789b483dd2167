* ==============================================================================
* comparator.spice          StrongARM comparator with output latch
* ==============================================================================

.subckt comparator x2_p x2_n clk p1 bs bsb vdd vss

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------

* NMOS input pair because the 0.55 V common mode leaves PMOS too little Vsg at 1.08 V, cold.
* The tail and reset devices are long and weak on purpose: a soft evaluation and reset cost ngspice far
* fewer Newton iterations than sharp ones.
* The regeneration is slowed as well, by the long latch PMOS and the gate load of xm14 and xm16.
* ngspice integrates a regeneration that is fast against its step with the wrong sign: with the
* decision a few ns after the phase-2 edge, steps of 0.2 to 0.5 ns inverted decisions of 1 to 10 mV.
* As sized, a 1 mV decision comes out right with 0.5 ns steps at every corner and takes 5.2 ns at
* ss_cold, inside the gap and phase 1 that the output latch leaves it.
xm0  tail  clk   vss   vss  sg13_lv_nmos w=0.3u l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ soft onset
xm1  dip   x2_p  tail  vss  sg13_lv_nmos w=0.6u l=0.5u  ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 7 mV offset sigma against kickback
xm2  din   x2_n  tail  vss  sg13_lv_nmos w=0.6u l=0.5u  ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ matches xm1
xm3  lp    ln    dip   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ latch NMOS
xm4  ln    lp    din   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ matches xm3
xm5  lp    ln    vdd   vdd  sg13_lv_pmos w=1u   l=0.3u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ latch PMOS, long for slow regeneration
xm6  ln    lp    vdd   vdd  sg13_lv_pmos w=1u   l=0.3u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ matches xm5

* reset
* The inner nodes are reset as well, so no charge of the last decision is left (hysteresis).
* They reset faster than lp and ln: otherwise the losing output dips through xm3/xm4 into a
* still-low inner node as the winner rises (Design failures, section 9).
xm7  lp    clk   vdd   vdd  sg13_lv_pmos w=0.5u l=0.5u  ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ 72 ns of reset in phase 2, weak and soft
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
* Output latch
* ------------------------------------------------------------------------------

* Inverters isolate the StrongARM from the latch state, whose load would otherwise favour the
* previous decision.
xm13 set   lp    vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives one pull-down gate
xm14 set   lp    vss   vss  sg13_lv_nmos w=1u   l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ 1 um2 gate on lp slows the regeneration
xm15 reset ln    vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ matches xm13
xm16 reset ln    vss   vss  sg13_lv_nmos w=1u   l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ matches xm14

* bs is written only while p1 is high. The StrongARM decides as phase 2 ends and resets as the
* next phase 2 starts, so set and reset never move while the latch is open.
xm17 bsb   p1    dset  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ series pair, far stronger than xm23
xm18 dset  set   vss   vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ series pair, far stronger than xm23
xm19 bs    p1    drst  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ matches xm17
xm20 drst  reset vss   vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ matches xm18

* keeper
* The keeper is weak on purpose. It gives at most 6.5 uA (ff_hot) into about 13 fF, so no step
* shorter than about 1 ns can carry bs or bsb across mid-rail, and Newton cannot settle the latch
* in its other state or on its balanced point. A keeper of 0.3 um devices was flipped that way by
* 0.5 ns steps at reltol 1e-3 and trtol 150.
xm21 bs    bsb   vdd   vdd  sg13_lv_pmos w=0.15u l=1u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak, bs rises in 3.5 ns at ss_cold
xm22 bs    bsb   vss   vss  sg13_lv_nmos w=0.15u l=2u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak, holds the low side
xm23 bsb   bs    vdd   vdd  sg13_lv_pmos w=0.15u l=1u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ matches xm21
xm24 bsb   bs    vss   vss  sg13_lv_nmos w=0.15u l=2u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ matches xm22

.ends comparator
