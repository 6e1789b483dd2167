* clkgen.sp  Clock generator edge and non-overlap bench
* ==============================================================================
* clkgen.sp                 Edges, gaps and supply current of clkgen
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and phases
* ------------------------------------------------------------------------------

vdd   vdd   0  {vdd}
vddc  vddc  0  {vdd}
ven   en    0  {vdd}
vcal  cal   0  pwl(0 0 626n 0 627n {vdd})

* 156.25 ns period, 1 ns edges, 5 ns gaps
vph1  ph1s  0  pulse(0 {vdd} 5n      1n 1n 71.125n 156.25n)
vph2  ph2s  0  pulse(0 {vdd} 83.125n 1n 1n 71.125n 156.25n)
rph1  ph1s  ph1_in  1k                                  $ source impedance
rph2  ph2s  ph2_in  1k                                  $ source impedance
cph1  ph1_in 0  5f                                      $ wire estimate
cph2  ph2_in 0  5f                                      $ wire estimate

* Decisions alternate as 1, 1, 0, 1, 0 so that both DAC selects toggle.
vxp   x2_p  0  pulse(0.56 0.54 240n 1n 1n 155.25n 312.5n)
vxn   x2_n  0  pulse(0.54 0.56 240n 1n 1n 155.25n 312.5n)

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut  ph1_in ph2_in bs bsb en cal p1 p1b p1d p1db p2 p2b p2d p2db p1c p2c
+     dn1 dn0 dpb1 dpb0 clk rst vdd 0  clkgen
xcmp  x2_p x2_n clk p1 bs bsb vddc 0  comparator

* ------------------------------------------------------------------------------
* Loads, switch gates plus wire estimate
* ------------------------------------------------------------------------------

* p1d, p1db, p2d and p2db carry the PMOS halves of the transmission gates at the DAC return,
* trim rail and Cs1 input switches.
cp1   p1   0  60f
cp1b  p1b  0  25f
cp1d  p1d  0  90f
cp1db p1db 0  85f
cp2   p2   0  60f
cp2b  p2b  0  25f
cp2d  p2d  0  90f
cp2db p2db 0  85f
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

.tran 0.5n 790n

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

* Cycle 1 starts at 161.25 ns (bs = 1), cycle 2 at 317.5 ns (bs = 0), cycle 4 at 630 ns (cal = 1).
* A gate counts as on from 10 % of the supply (90 % for the active-low ones).
.control
run
let vs  = v(vdd)[0]
let lo  = 0.1*vs
let hi  = 0.9*vs
let mid = 0.5*vs

* edge times in cycle 1 and 2
foreach net p1 p1b p1d p1db p2 p2b p2d p2db p1c p2c clk
  meas tran tr when v($net)=$&hi rise=1 from=161n > /dev/null
  meas tran tr0 when v($net)=$&lo rise=1 from=161n > /dev/null
  meas tran tf when v($net)=$&lo fall=1 from=161n > /dev/null
  meas tran tf0 when v($net)=$&hi fall=1 from=161n > /dev/null
  let rise_ns = (tr - tr0)*1e9
  let fall_ns = (tf - tf0)*1e9
  echo "{$net}_rise_ns = $&rise_ns"
  echo "{$net}_fall_ns = $&fall_ns"
end
foreach net dn1 dpb1
  meas tran tr when v($net)=$&hi rise=1 from=165n > /dev/null
  meas tran tr0 when v($net)=$&lo rise=1 from=165n > /dev/null
  meas tran tf when v($net)=$&lo fall=1 from=165n > /dev/null
  meas tran tf0 when v($net)=$&hi fall=1 from=165n > /dev/null
  let rise_ns = (tr - tr0)*1e9
  let fall_ns = (tf - tf0)*1e9
  echo "{$net}_rise_ns = $&rise_ns"
  echo "{$net}_fall_ns = $&fall_ns"
end
foreach net dn0 dpb0
  meas tran tr when v($net)=$&hi rise=1 from=317n > /dev/null
  meas tran tr0 when v($net)=$&lo rise=1 from=317n > /dev/null
  meas tran tf when v($net)=$&lo fall=1 from=317n > /dev/null
  meas tran tf0 when v($net)=$&hi fall=1 from=317n > /dev/null
  let rise_ns = (tr - tr0)*1e9
  let fall_ns = (tf - tf0)*1e9
  echo "{$net}_rise_ns = $&rise_ns"
  echo "{$net}_fall_ns = $&fall_ns"
end

* delays from the bench phases, 50 % to 50 %
meas tran t1r when v(ph1_in)=$&mid rise=1 from=161n > /dev/null
meas tran t1f when v(ph1_in)=$&mid fall=1 from=161n > /dev/null
foreach net p1 p1d
  meas tran tr when v($net)=$&mid rise=1 from=161n > /dev/null
  meas tran tf when v($net)=$&mid fall=1 from=161n > /dev/null
  let rise_ns = (tr - t1r)*1e9
  let fall_ns = (tf - t1f)*1e9
  echo "{$net}_rise_delay_ns = $&rise_ns"
  echo "{$net}_fall_delay_ns = $&fall_ns"
end

* clk follows phase 2 inverted
meas tran t2r when v(ph2_in)=$&mid rise=1 from=161n > /dev/null
meas tran t2f when v(ph2_in)=$&mid fall=1 from=161n > /dev/null
meas tran tr when v(clk)=$&mid rise=1 from=161n > /dev/null
meas tran tf when v(clk)=$&mid fall=1 from=161n > /dev/null
let d = (tf - t2r)*1e9
echo "clk_fall_delay_ns = $&d"
let d = (tr - t2f)*1e9
echo "clk_rise_delay_ns = $&d"
meas tran tp1r when v(p1)=$&mid rise=1 from=161n > /dev/null
meas tran tp1f when v(p1)=$&mid fall=1 from=161n > /dev/null
meas tran tp1dr when v(p1d)=$&mid rise=1 from=161n > /dev/null
meas tran tp1df when v(p1d)=$&mid fall=1 from=161n > /dev/null
let d = (tp1df - tp1f)*1e9
echo "p1d_fall_after_p1_ns = $&d"
let d = (tp1dr - tp1r)*1e9
echo "p1d_rise_after_p1_ns = $&d"
meas tran tp2r when v(p2)=$&mid rise=1 from=161n > /dev/null
meas tran tp2f when v(p2)=$&mid fall=1 from=161n > /dev/null
meas tran tp2dr when v(p2d)=$&mid rise=1 from=161n > /dev/null
meas tran tp2df when v(p2d)=$&mid fall=1 from=161n > /dev/null
let d = (tp2df - tp2f)*1e9
echo "p2d_fall_after_p2_ns = $&d"
let d = (tp2dr - tp2r)*1e9
echo "p2d_rise_after_p2_ns = $&d"

* non-overlap, phase 1 to phase 2 in cycle 1 (bs = 1)
meas tran off1 when v(p1)=$&lo fall=1 from=161n > /dev/null
meas tran off2 when v(p1d)=$&lo fall=1 from=161n > /dev/null
meas tran off3 when v(p1c)=$&lo fall=1 from=161n > /dev/null
meas tran off4 when v(p1b)=$&hi rise=1 from=161n > /dev/null
meas tran off5 when v(p1db)=$&hi rise=1 from=161n > /dev/null
meas tran on1 when v(p2)=$&lo rise=1 from=161n > /dev/null
meas tran on2 when v(p2d)=$&lo rise=1 from=161n > /dev/null
meas tran on3 when v(p2c)=$&lo rise=1 from=161n > /dev/null
meas tran on4 when v(dn1)=$&lo rise=1 from=161n > /dev/null
meas tran on5 when v(p2b)=$&hi fall=1 from=161n > /dev/null
meas tran on6 when v(p2db)=$&hi fall=1 from=161n > /dev/null
meas tran on7 when v(dpb1)=$&hi fall=1 from=161n > /dev/null
compose offs values off1 off2 off3 off4 off5
compose ons values on1 on2 on3 on4 on5 on6 on7
let gap12 = (vecmin(ons) - vecmax(offs))*1e9

* non-overlap, phase 2 to phase 1 across cycles 1 and 2
meas tran off1 when v(p2)=$&lo fall=1 from=161n > /dev/null
meas tran off2 when v(p2d)=$&lo fall=1 from=161n > /dev/null
meas tran off3 when v(p2c)=$&lo fall=1 from=161n > /dev/null
meas tran off4 when v(dn1)=$&lo fall=1 from=161n > /dev/null
meas tran off5 when v(p2b)=$&hi rise=1 from=161n > /dev/null
meas tran off6 when v(p2db)=$&hi rise=1 from=161n > /dev/null
meas tran off7 when v(dpb1)=$&hi rise=1 from=161n > /dev/null
meas tran on1 when v(p1)=$&lo rise=1 from=300n > /dev/null
meas tran on2 when v(p1d)=$&lo rise=1 from=300n > /dev/null
meas tran on3 when v(p1c)=$&lo rise=1 from=300n > /dev/null
meas tran on4 when v(p1b)=$&hi fall=1 from=300n > /dev/null
meas tran on5 when v(p1db)=$&hi fall=1 from=300n > /dev/null
compose offs values off1 off2 off3 off4 off5 off6 off7
compose ons values on1 on2 on3 on4 on5
let gap21 = (vecmin(ons) - vecmax(offs))*1e9
if gap12 < gap21
  let gap = gap12
else
  let gap = gap21
end
echo "gap_p1_to_p2_ns = $&gap12"
echo "gap_p2_to_p1_ns = $&gap21"
echo "min_gap_ns = $&gap"

* The comparator's output latch must be closed (p1 low) before clk starts to fall.
meas tran tp1lo when v(p1)=$&lo fall=1 from=161n > /dev/null
meas tran tclkhi when v(clk)=$&hi fall=1 from=161n > /dev/null
let d = (tclkhi - tp1lo)*1e9
echo "p1_low_to_clk_fall_ns = $&d"

* calibration copies in cycle 4
meas tran p1c_cal min v(p1c) from=640n to=780n > /dev/null
meas tran p2c_cal max v(p2c) from=640n to=780n > /dev/null
echo "p1c_in_cal_min_v = $&p1c_cal"
echo "p2c_in_cal_max_v = $&p2c_cal"

* supply current over cycles 1 and 2
meas tran iavg avg i(vdd) from=161.25n to=473.75n > /dev/null
meas tran icmp avg i(vddc) from=161.25n to=473.75n > /dev/null
let clkgen_ua = -iavg*1e6
let clkgen_uw = -iavg*vs*1e6
let comparator_ua = -icmp*1e6
echo "clkgen_supply_ua = $&clkgen_ua"
echo "clkgen_power_uw = $&clkgen_uw"
echo "comparator_supply_ua = $&comparator_ua"
quit
.endc

.end
