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
