* ==============================================================================
* cmfb.spice                Switched-capacitor common-mode feedback
* ==============================================================================

.subckt cmfb outp outn cmfb vcmo vbias p1 p1b p2 p2b vdd vss

* ------------------------------------------------------------------------------
* Sense capacitors
* ------------------------------------------------------------------------------

xcsp   outp  cmfb cap_cmim w=6.3u l=6.3u                                                            $ 61 fF, small load on the output
xcsn   outn  cmfb cap_cmim w=6.3u l=6.3u                                                            $ 61 fF, small load on the output

* ------------------------------------------------------------------------------
* Refresh capacitors
* ------------------------------------------------------------------------------
* Both bottom plates always see the same node (vbias in phase 1, cmfb in
* phase 2), so they share one plate net and one switch each way.

xcrp   topp  bot  cap_cmim w=4.4u l=4.4u                                                            $ 30 fF, half the sense cap
xcrn   topn  bot  cap_cmim w=4.4u l=4.4u                                                            $ 30 fF, half the sense cap

* ------------------------------------------------------------------------------
* Phase 1, charge to vcmo - vbias
* ------------------------------------------------------------------------------
* vcmo (0.55 V) needs the PMOS half at 1.08 V, where the NMOS alone is marginal.

xm1    topp  p1   vcmo vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, 30 fF settles in ns
xm2    topp  p1b  vcmo vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, 30 fF settles in ns
xm3    topn  p1   vcmo vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, 30 fF settles in ns
xm4    topn  p1b  vcmo vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, 30 fF settles in ns
xm5    bot   p1   vbias vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, vbias near 0.4 V

* ------------------------------------------------------------------------------
* Phase 2, share with the sense capacitors
* ------------------------------------------------------------------------------

xm6    topp  p2   outp vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ output swings 0.2 to 0.9 V
xm7    topp  p2b  outp vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ output swings 0.2 to 0.9 V
xm8    topn  p2   outn vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ output swings 0.2 to 0.9 V
xm9    topn  p2b  outn vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ output swings 0.2 to 0.9 V
xm10   bot   p2   cmfb vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, cmfb near 0.4 V

.ends cmfb
