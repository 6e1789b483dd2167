* ==============================================================================
* comparator_stop.spice     Clock generator and comparator, seeded inputs
* ==============================================================================
* The ngspice binary stops this transient with "timestep too small" at tt, in
* clock 30 (4.695 us, 2.3 ns after phase 1 rises), because a Newton attempt
* leaves NaN that every smaller retry inherits. Any change of the cells, the
* pattern, the options or the length moves or removes the stop, so keep all
* of them as they are. Models and temperature come from the deck that
* includes this file.

.include comparator_stop_cells.spice
.include comparator_stop_pattern.inc

.param vdd    = 1.2
.param tclk   = 156.25n
.param clocks = 40
.option method=gear reltol=1e-4 trtol=30

* ------------------------------------------------------------------------------
* Supplies and phases
* ------------------------------------------------------------------------------

vdd   vdd    0  {vdd}
vddc  vddc   0  {vdd}
ven   en     0  {vdd}
vcal  cal    0  0

vph1  ph1s   0  pulse(0 {vdd} 5n      1n 1n 71.125n {tclk})
vph2  ph2s   0  pulse(0 {vdd} 83.125n 1n 1n 71.125n {tclk})
rph1  ph1s   ph1_in  1k                                 $ source impedance
rph2  ph2s   ph2_in  1k                                 $ source impedance
cph1  ph1_in 0  5f                                      $ wire estimate
cph2  ph2_in 0  5f                                      $ wire estimate

* ------------------------------------------------------------------------------
* Comparator inputs, 0.55 V common mode
* ------------------------------------------------------------------------------

rxp   xp_src x2_p  20k                                  $ source impedance
rxn   xn_src x2_n  20k                                  $ source impedance
cxp   x2_p   0  0.5p                                    $ integrator output load
cxn   x2_n   0  0.5p                                    $ integrator output load

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------

xclk  ph1_in ph2_in bs bsb en cal p1 p1b p1d p1db p2 p2b p2d p2db p1c p2c
+     dn1 dn0 dpb1 dpb0 clk rst vdd 0  clkgen
xcmp  x2_p x2_n clk bs bsb vddc 0  comparator

cp1   p1   0  60f
cp1b  p1b  0  25f
cp1d  p1d  0  60f
cp1db p1db 0  25f
cp2   p2   0  60f
cp2b  p2b  0  25f
cp2d  p2d  0  60f
cp2db p2db 0  25f
cp1c  p1c  0  40f
cp2c  p2c  0  40f
cdn1  dn1  0  30f
cdn0  dn0  0  30f
cdpb1 dpb1 0  30f
cdpb0 dpb0 0  30f
crst  rst  0  20f
cclk  clk  0  5f                                        $ wire estimate
cbs   bs   0  5f                                        $ wire estimate
cbsb  bsb  0  5f                                        $ wire estimate

* TMAX is TSTOP/50 (125 ns), so the length is part of the case.
.tran {tclk} {5n + clocks*tclk}
