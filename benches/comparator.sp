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

* One differential step per clock, 40 ns ahead of ph1, alternating in sign so that bs toggles
* every cycle: -10m, +1m, -1m, +10m, -10m, +1m, -200m, +1m, -1m, +200m, -1m, +1m, -1m.
vsp   sp  0  pwl(0n 0.5450 121.25n 0.5450 122.25n 0.5505 277.5n 0.5505 278.5n 0.5495 433.75n 0.5495
+ 434.75n 0.5550 590n 0.5550 591n 0.5450 746.25n 0.5450 747.25n 0.5505 902.5n 0.5505 903.5n 0.4500
+ 1058.75n 0.4500 1059.75n 0.5505 1215n 0.5505 1216n 0.5495 1371.25n 0.5495 1372.25n 0.6500
+ 1527.5n 0.6500 1528.5n 0.5495 1683.75n 0.5495 1684.75n 0.5505 1840n 0.5505 1841n 0.5495)
vsn   sn  0  pwl(0n 0.5550 121.25n 0.5550 122.25n 0.5495 277.5n 0.5495 278.5n 0.5505 433.75n 0.5505
+ 434.75n 0.5450 590n 0.5450 591n 0.5550 746.25n 0.5550 747.25n 0.5495 902.5n 0.5495 903.5n 0.6500
+ 1058.75n 0.6500 1059.75n 0.5495 1215n 0.5495 1216n 0.5505 1371.25n 0.5505 1372.25n 0.4500
+ 1527.5n 0.4500 1528.5n 0.5505 1683.75n 0.5505 1684.75n 0.5495 1840n 0.5495 1841n 0.5505)
rsp   sp  x2_p  50k                                     $ OTA output stand-in
rsn   sn  x2_n  50k                                     $ OTA output stand-in
cx2p  x2_p 0  100f                                      $ Ci2 into its summing node, CMFB, Cr and wire estimate
cx2n  x2_n 0  100f                                      $ Ci2 into its summing node, CMFB, Cr and wire estimate

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xclk  ph1_in ph2_in bs bsb en cal p1 p1b p1d p1db p2 p2b p2d p2db p1c p2c
+     dn1 dn0 dpb1 dpb0 clk rst vdd 0  clkgen
xdut  x2_p x2_n clk bs bsb vddc 0  comparator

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

.tran 0.5n 2010n

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

* Cycle k starts at 5 + 156.25k ns. bs is read 20 ns after ph1 and checked over phase 2.
.control
run
let vs  = v(vdd)[0]
let mid = 0.5*vs
let kick_dm = v(x2_p) - v(x2_n) - v(sp) + v(sn)
let kick_cm = (v(x2_p) + v(x2_n) - v(sp) - v(sn))/2
compose step values (-10m) (1m) (-1m) (10m) (-10m) (1m) (-200m) (1m) (-1m) (200m) (-1m) (1m) (-1m)

let wrong = 0
let delay_max = 0
let delay_small = 0
let dm_peak = 0
let cm_peak = 0
let dm_end = 0
let cm_end = 0
let k = 1
while k < 13
  let t0 = (5 + 156.25*k)*1e-9
  let t1 = t0 + 20e-9
  let t2 = t0 + 70e-9
  let t3 = t0 + 78e-9
  let t4 = t0 + 152e-9
  let dk = step[k]

  meas tran tclk when v(clk)=$&mid rise=1 from=$&t0 > /dev/null
  if dk > 0
    meas tran tbs when v(bs)=$&mid rise=1 from=$&t0 > /dev/null
    meas tran bs_read find v(bs) at=$&t1 > /dev/null
    meas tran bs_min min v(bs) from=$&t3 to=$&t4 > /dev/null
    if bs_read < mid
      let wrong = wrong + 1
    end
    if bs_min < 0.9*vs
      let wrong = wrong + 1
    end
  else
    meas tran tbs when v(bs)=$&mid fall=1 from=$&t0 > /dev/null
    meas tran bs_read find v(bs) at=$&t1 > /dev/null
    meas tran bs_max max v(bs) from=$&t3 to=$&t4 > /dev/null
    if bs_read > mid
      let wrong = wrong + 1
    end
    if bs_max > 0.1*vs
      let wrong = wrong + 1
    end
  end
  let delay = (tbs - tclk)*1e9
  if delay > delay_max
    let delay_max = delay
  end
  if abs(dk) < 1.5m
    if delay > delay_small
      let delay_small = delay
    end
  end

  meas tran dmx max kick_dm from=$&t0 to=$&t2 > /dev/null
  meas tran dmn min kick_dm from=$&t0 to=$&t2 > /dev/null
  meas tran cmx max kick_cm from=$&t0 to=$&t2 > /dev/null
  meas tran cmn min kick_cm from=$&t0 to=$&t2 > /dev/null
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
echo "decision_delay_ns = $&delay_ns"
echo "decision_delay_1mv_ns = $&delay_1mv_ns"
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
