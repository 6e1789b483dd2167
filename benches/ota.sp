* ota.sp  OTA open-loop gain at rest and at swing, noise and supply current
* ==============================================================================
* ota.sp                    OTA1 and OTA2 open loop with their CMFB
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies, bias and references
* ------------------------------------------------------------------------------
* Each OTA has its own supply, so its current includes the reference that the
* bias cell sinks from its ibias pin.

vdd1   vdd1  0 {vdd}
vdd2   vdd2  0 {vdd}
vdds   vdds  0 {vdd}
vrp    vrefp_src 0 0.9
vrn    vrefn_src 0 0.1
rrp    vrefp_src vrefp 20
rrn    vrefn_src vrefn 20

xref   vrefp vrefn vcmi vcmd vcmo vtp vtn 0 refgen
xbias  vdds bias1 bias2 vdds 0 bias
vib1   ib1   bias1 0
vib2   ib2   bias2 0

* CMFB held in its sharing phase
vp1    p1    0 0
vp1b   p1b   0 {vdd}
vp2    p2    0 {vdd}
vp2b   p2b   0 0

* ------------------------------------------------------------------------------
* Differential input
* ------------------------------------------------------------------------------
* vin carries the small signal and, for the swing points, the DC offset that
* opens the output pair to +-0.36 V differential.

vin    ind   0 dc 0 ac 1
einp   i1p   vcmi ind 0  0.5
einn   i1n   vcmi ind 0 -0.5
einp2  i2p   vcmi ind 0  0.5
einn2  i2n   vcmi ind 0 -0.5

* ------------------------------------------------------------------------------
* OTA1 with CMFB and phase-1 load
* ------------------------------------------------------------------------------

xota1  i1p i1n o1p o1n cm1 ib1 vbn1 vdd1 0 ota
xcm1   o1p o1n cm1 vcmo vbn1 p1 p1b p2 p2b vdds 0 cmfb
xl1p   o1p 0 cap_cmim w=12.6u l=12.6u                $ Cs2 0.25 pF
xl1n   o1n 0 cap_cmim w=12.6u l=12.6u                $ Cs2 0.25 pF
cw1p   o1p 0 20f                                     $ wire estimate
cw1n   o1n 0 20f                                     $ wire estimate

* ------------------------------------------------------------------------------
* OTA2 with CMFB and comparator load
* ------------------------------------------------------------------------------

xota2  i2p i2n o2p o2n cm2 ib2 vbn2 vdd2 0 ota2
xcm2   o2p o2n cm2 vcmo vbn2 p1 p1b p2 p2b vdds 0 cmfb
xl2p   o2p 0 cap_cmim w=3.6u l=3.6u                  $ comparator 15 fF and Cr 6 fF
xl2n   o2n 0 cap_cmim w=3.6u l=3.6u                  $ comparator 15 fF and Cr 6 fF
cw2p   o2p 0 20f                                     $ wire estimate
cw2n   o2n 0 20f                                     $ wire estimate

* ------------------------------------------------------------------------------
* Operating point of the cmfb nodes
* ------------------------------------------------------------------------------
* The cmfb node has only capacitors at DC. A behavioural loop sets it through
* a 1 TH inductor, which is open from 1 Hz up. Its gain is one, as in the
* noise bench, because with ten the operating point fails at ss_cold.

bfix1  fx1   0 v = v(vbn1) + (0.5*(v(o1p)+v(o1n)) - v(vcmo))
lfix1  fx1   cm1 1t
bfix2  fx2   0 v = v(vbn2) + (0.5*(v(o2p)+v(o2n)) - v(vcmo))
lfix2  fx2   cm2 1t
.nodeset v(vrefp)=0.9 v(vrefn)=0.1 v(vcmi)=0.3 v(vcmd)=0.5 v(vtp)=0.532 v(vtn)=0.468 v(vcmo)=0.55
.nodeset v(xbias.ngate)=0.27 v(xbias.pgate)=0.69 v(xbias.ncas)=0.55 v(xbias.source)=0.056
.nodeset v(xbias.drain2)=0.32 v(xbias.kick)=0.003 v(xbias.drain9)=0.27 v(xbias.drain10)=0.28
.nodeset v(o1p)=0.54 v(o1n)=0.54 v(o2p)=0.54 v(o2n)=0.54 v(cm1)=0.36 v(cm2)=0.27 v(vbn1)=0.38 v(vbn2)=0.29
.nodeset v(xota1.foldp)=0.23 v(xota1.foldn)=0.23 v(xota2.foldp)=0.2 v(xota2.foldn)=0.2
.nodeset v(xota1.topp)={vdd-0.25} v(xota1.topn)={vdd-0.25} v(xota2.topp)={vdd-0.19} v(xota2.topn)={vdd-0.19}
.nodeset v(xota1.tail)={vdd-0.6} v(xota2.tail)={vdd-0.55} v(xota1.vcn)=0.53 v(xota2.vcn)=0.49
.nodeset v(xota1.vcp)={vdd-0.69} v(xota2.vcp)={vdd-0.6}

.control

* ------------------------------------------------------------------------------
* Operating point and currents
* ------------------------------------------------------------------------------

op
let ota1_ua   = -1e6*i(vdd1)
let ota2_ua   = -1e6*i(vdd2)
let ibias1_ua = 1e6*i(vib1)
let ibias2_ua = 1e6*i(vib2)
let ocm1_v    = 0.5*(v(o1p)+v(o1n))
let ocm2_v    = 0.5*(v(o2p)+v(o2n))
let fold1_v   = v(xota1.foldp)
let fold2_v   = v(xota2.foldp)
print ota1_ua ota2_ua ibias1_ua ibias2_ua ocm1_v ocm2_v fold1_v fold2_v
print v(vbn1) v(cm1) v(xota1.tail) v(xota1.vcn) v(xota1.vcp) v(xota1.topp)
print v(vbn2) v(cm2) v(xota2.tail) v(xota2.vcn) v(xota2.vcp) v(xota2.topp)

* ------------------------------------------------------------------------------
* Gain at rest
* ------------------------------------------------------------------------------

ac dec 20 1 1g
let g1  = db(v(o1p)-v(o1n))
let g2  = db(v(o2p)-v(o2n))
let ph1 = 180/pi*cph(v(o1p)-v(o1n))
let ph2 = 180/pi*cph(v(o2p)-v(o2n))
meas ac ota1_gain_db find g1 at=10
meas ac ugf1 when g1=0
meas ac phase1_deg find ph1 when g1=0
meas ac ota2_gain_db find g2 at=10
meas ac ugf2 when g2=0
meas ac phase2_deg find ph2 when g2=0
let ugf1_mhz = ugf1/1e6
let ugf2_mhz = ugf2/1e6
print ugf1_mhz ugf2_mhz

* ------------------------------------------------------------------------------
* Noise at rest
* ------------------------------------------------------------------------------

noise v(o1p,o1n) vin lin 31 20k 50k
setplot noise1
let noise1_nv = 1e9*sqrt(mean(inoise_spectrum^2))
noise v(o2p,o2n) vin lin 31 20k 50k
setplot noise3
let noise2_nv = 1e9*sqrt(mean(inoise_spectrum^2))
echo noise1_nv = $&noise1.noise1_nv
echo noise2_nv = $&noise3.noise2_nv

* ------------------------------------------------------------------------------
* Input offsets for the swing points
* ------------------------------------------------------------------------------
* Two DC sweeps from rest find the offsets that put each output pair at
* +-0.36 V differential. The swing gain is the small-signal gain there.

dc vin 0 4m 4u
let od1 = v(o1p)-v(o1n)
let od2 = v(o2p)-v(o2n)
meas dc in1_pos when od1=0.36
meas dc in2_pos when od2=0.36
set in1_pos = "$&in1_pos"
set in2_pos = "$&in2_pos"
dc vin 0 -4m -4u
let od1 = v(o1p)-v(o1n)
let od2 = v(o2p)-v(o2n)
meas dc in1_neg when od1=-0.36
meas dc in2_neg when od2=-0.36
set in1_neg = "$&in1_neg"
set in2_neg = "$&in2_neg"

* ------------------------------------------------------------------------------
* Gain at swing
* ------------------------------------------------------------------------------

alter vin dc = $in1_pos
ac lin 1 10 10
let g = db(v(o1p)-v(o1n))
set g1_pos = "$&g"
alter vin dc = $in1_neg
ac lin 1 10 10
let g = db(v(o1p)-v(o1n))
set g1_neg = "$&g"
alter vin dc = $in2_pos
ac lin 1 10 10
let g = db(v(o2p)-v(o2n))
set g2_pos = "$&g"
alter vin dc = $in2_neg
ac lin 1 10 10
let g = db(v(o2p)-v(o2n))
set g2_neg = "$&g"

let ota1_swing_gain_db = $g1_pos
if $g1_neg < $g1_pos
  let ota1_swing_gain_db = $g1_neg
end
let ota2_swing_gain_db = $g2_pos
if $g2_neg < $g2_pos
  let ota2_swing_gain_db = $g2_neg
end
echo ota1_swing_gain_db = $&ota1_swing_gain_db
echo ota2_swing_gain_db = $&ota2_swing_gain_db
echo swing points OTA1 $g1_pos dB at $in1_pos V, $g1_neg dB at $in1_neg V
echo swing points OTA2 $g2_pos dB at $in2_pos V, $g2_neg dB at $in2_neg V
.endc
.end
