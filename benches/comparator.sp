* comparator.sp  Comparator decision, delay and kickback bench
* ==============================================================================
* comparator.sp             Decisions, delay and kickback of the comparator
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and phases
* ------------------------------------------------------------------------------

vdd   vdd   0  {vdd}
vddc  vddc  0  {vdd}
ven   en    0  {vdd}
vcal  cal   0  0

vph1  ph1s  0  pulse(0 {vdd} 5n      1n 1n 71.125n 156.25n)
vph2  ph2s  0  pulse(0 {vdd} 83.125n 1n 1n 71.125n 156.25n)
rph1  ph1s  ph1_in  1k                                  $ source impedance
rph2  ph2s  ph2_in  1k                                  $ source impedance
cph1  ph1_in 0  5f                                      $ wire estimate
cph2  ph2_in 0  5f                                      $ wire estimate

* ------------------------------------------------------------------------------
* Input, 0.55 V common mode
* ------------------------------------------------------------------------------

* One differential step per clock, 55 ns ahead of the decision at the end of phase 2, alternating
* in sign so that bs toggles every cycle: -10m, +1m, -1m, +10m, -10m, +1m, -200m, +1m, -1m, +200m,
* -1m, +1m, -1m.
vsp   sp  0  pwl(0n 0.5450 100.75n 0.5450 101.75n 0.5505 257n 0.5505 258n 0.5495 413.25n 0.5495
+ 414.25n 0.5550 569.5n 0.5550 570.5n 0.5450 725.75n 0.5450 726.75n 0.5505 882n 0.5505 883n 0.4500
+ 1038.25n 0.4500 1039.25n 0.5505 1194.5n 0.5505 1195.5n 0.5495 1350.75n 0.5495 1351.75n 0.6500
+ 1507n 0.6500 1508n 0.5495 1663.25n 0.5495 1664.25n 0.5505 1819.5n 0.5505 1820.5n 0.5495)
vsn   sn  0  pwl(0n 0.5550 100.75n 0.5550 101.75n 0.5495 257n 0.5495 258n 0.5505 413.25n 0.5505
+ 414.25n 0.5450 569.5n 0.5450 570.5n 0.5550 725.75n 0.5550 726.75n 0.5495 882n 0.5495 883n 0.6500
+ 1038.25n 0.6500 1039.25n 0.5495 1194.5n 0.5495 1195.5n 0.5505 1350.75n 0.5505 1351.75n 0.4500
+ 1507n 0.4500 1508n 0.5505 1663.25n 0.5505 1664.25n 0.5495 1819.5n 0.5495 1820.5n 0.5505)
rsp   sp  x2_p  50k                                     $ OTA output stand-in
rsn   sn  x2_n  50k                                     $ OTA output stand-in
cx2p  x2_p 0  100f                                      $ Ci2 into its summing node, CMFB, Cr and wire estimate
cx2n  x2_n 0  100f                                      $ Ci2 into its summing node, CMFB, Cr and wire estimate

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xclk  ph1_in ph2_in bs bsb en cal p1 p1b p1d p1db p2 p2b p2d p2db p1c p2c
+     dn1 dn0 dpb1 dpb0 clk rst vdd 0  clkgen
xdut  x2_p x2_n clk p1 bs bsb vddc 0  comparator

* Switch gates plus wire estimate. p1d, p1db, p2d and p2db carry the PMOS halves of the
* transmission gates at the DAC return, trim rail and Cs1 input switches.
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

.tran 0.5n 2040n

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

* Decision k is taken as phase 2 ends, at 155.25 + 156.25(k - 1) ns, and phase 1 follows at
* t0 = 5 + 156.25k ns. bs is read 20 ns after ph1 rises. From the fall of ph1 to the next rise,
* while the output latch holds, bs must be right and neither bs nor bsb may lie between 10 %
* and 90 % of the supply. Kickback is x2 less its source, from 10 ns before the decision to the
* end of phase 1, where Cr takes its sample.
.control
run
let vs  = v(vdd)[0]
let mid = 0.5*vs
let lo  = 0.1*vs
let hi  = 0.9*vs
let kick_dm = v(x2_p) - v(x2_n) - v(sp) + v(sn)
let kick_cm = (v(x2_p) + v(x2_n) - v(sp) - v(sn))/2
let decided = v(xdut.set) + v(xdut.reset)
compose step values (-10m) (1m) (-1m) (10m) (-10m) (1m) (-200m) (1m) (-1m) (200m) (-1m) (1m) (-1m)

let wrong = 0
let midrail = 0
let delay_max = 0
let delay_small = 0
let bs_late = 0
let dm_peak = 0
let cm_peak = 0
let dm_end = 0
let cm_end = 0
let k = 1
while k < 13
  let t0 = (5 + 156.25*k)*1e-9
  let td = t0 - 8e-9
  let tk = t0 - 16e-9
  let t1 = t0 + 20e-9
  let t2 = t0 + 70e-9
  let t3 = t0 + 73e-9
  let t4 = t0 + 156e-9
  let dk = step[k]

  meas tran tclk when v(clk)=$&mid rise=1 from=$&td > /dev/null
  meas tran tdec when decided=$&mid rise=1 from=$&td > /dev/null
  meas tran tph1 when v(ph1_in)=$&mid rise=1 from=$&td > /dev/null
  meas tran bs_before find v(bs) at=$&td > /dev/null
  meas tran bs_read find v(bs) at=$&t1 > /dev/null
  meas tran bs_min min v(bs) from=$&t3 to=$&t4 > /dev/null
  meas tran bs_max max v(bs) from=$&t3 to=$&t4 > /dev/null
  meas tran bsb_min min v(bsb) from=$&t3 to=$&t4 > /dev/null
  meas tran bsb_max max v(bsb) from=$&t3 to=$&t4 > /dev/null
  let right = 0
  if dk > 0
    if bs_read > mid
      let right = 1
    end
    if bs_min < mid
      let right = 0
    end
  else
    if bs_read < mid
      let right = 1
    end
    if bs_max > mid
      let right = 0
    end
  end
  if right = 0
    let wrong = wrong + 1
  end
  if bs_min < hi
    if bs_max > lo
      let midrail = midrail + 1
    end
  end
  if bsb_min < hi
    if bsb_max > lo
      let midrail = midrail + 1
    end
  end

  * bs timing where the bit toggles
  if right*(bs_before - mid)*dk < 0
    meas tran tbs when v(bs)=$&mid cross=1 from=$&td > /dev/null
    let late = (tbs - tph1)*1e9
    if late > bs_late
      let bs_late = late
    end
  end
  let delay = (tdec - tclk)*1e9
  if delay > delay_max
    let delay_max = delay
  end
  if abs(dk) < 1.5m
    if delay > delay_small
      let delay_small = delay
    end
  end

  meas tran dmx max kick_dm from=$&tk to=$&t2 > /dev/null
  meas tran dmn min kick_dm from=$&tk to=$&t2 > /dev/null
  meas tran cmx max kick_cm from=$&tk to=$&t2 > /dev/null
  meas tran cmn min kick_cm from=$&tk to=$&t2 > /dev/null
  meas tran dme find kick_dm at=$&t2 > /dev/null
  meas tran cme find kick_cm at=$&t2 > /dev/null
  let dm_peak = max(dm_peak, max(abs(dmx), abs(dmn)))
  let cm_peak = max(cm_peak, max(abs(cmx), abs(cmn)))
  let dm_end = max(dm_end, abs(dme))
  let cm_end = max(cm_end, abs(cme))
  let k = k + 1
end

let delay_ns = delay_max
let delay_1mv_ns = delay_small
let kick_dm_mv = dm_peak*1e3
let kick_cm_mv = cm_peak*1e3
let kick_dm_end_uv = dm_end*1e6
let kick_cm_end_uv = cm_end*1e6
echo "wrong_decisions = $&wrong"
echo "midrail_outputs = $&midrail"
echo "decision_delay_ns = $&delay_ns"
echo "decision_delay_1mv_ns = $&delay_1mv_ns"
echo "bs_after_ph1_ns = $&bs_late"
echo "kickback_dm_mv = $&kick_dm_mv"
echo "kickback_cm_mv = $&kick_cm_mv"
echo "kickback_dm_end_uv = $&kick_dm_end_uv"
echo "kickback_cm_end_uv = $&kick_cm_end_uv"

meas tran icmp avg i(vddc) from=161.25n to=1880n > /dev/null
let comparator_ua = -icmp*1e6
echo "comparator_supply_ua = $&comparator_ua"
quit
.endc

.end
