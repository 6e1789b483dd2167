* ota.sp  OTA open-loop gain, noise and supply current
* ==============================================================================
* ota.sp                    OTA1 and OTA2 open loop with their CMFB
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and levels
* ------------------------------------------------------------------------------

vdd1   vdd1  0 {vdd}
vdd2   vdd2  0 {vdd}
vdds   vdds  0 {vdd}
vcmi   vcmi  0 0.30
vcmo   vcmo  0 0.55
ib1    ib1   0 2u
ib2    ib2   0 0.5u

* CMFB held in its sharing phase
vp1    p1    0 0
vp1b   p1b   0 {vdd}
vp2    p2    0 {vdd}
vp2b   p2b   0 0

* ------------------------------------------------------------------------------
* Differential input
* ------------------------------------------------------------------------------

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
* OTA2 at a quarter of the bias
* ------------------------------------------------------------------------------

xota2  i2p i2n o2p o2n cm2 ib2 vbn2 vdd2 0 ota
xcm2   o2p o2n cm2 vcmo vbn2 p1 p1b p2 p2b vdds 0 cmfb
xl2p   o2p 0 cap_cmim w=3.6u l=3.6u                  $ comparator 15 fF and Cr 5 fF
xl2n   o2n 0 cap_cmim w=3.6u l=3.6u                  $ comparator 15 fF and Cr 5 fF
cw2p   o2p 0 20f                                     $ wire estimate
cw2n   o2n 0 20f                                     $ wire estimate

* ------------------------------------------------------------------------------
* Operating point of the cmfb nodes
* ------------------------------------------------------------------------------
* The cmfb node has only capacitors at DC. A behavioural loop sets it through
* a 1 TH inductor, which is open from 1 Hz up.

bfix1  fx1   0 v = v(vbn1) + 10*(0.5*(v(o1p)+v(o1n)) - v(vcmo))
lfix1  fx1   cm1 1t
bfix2  fx2   0 v = v(vbn2) + 10*(0.5*(v(o2p)+v(o2n)) - v(vcmo))
lfix2  fx2   cm2 1t
.nodeset v(o1p)=0.55 v(o1n)=0.55 v(o2p)=0.55 v(o2n)=0.55 v(cm1)=0.4 v(cm2)=0.3
.nodeset v(xota1.foldp)=0.28 v(xota1.foldn)=0.28 v(xota2.foldp)=0.15 v(xota2.foldn)=0.15
.nodeset v(xota1.topp)=0.85 v(xota1.topn)=0.85 v(xota2.topp)=0.95 v(xota2.topn)=0.95
.nodeset v(vbn1)=0.4 v(vbn2)=0.28 v(ib1)=0.5 v(ib2)=0.6 v(xota1.tail)=0.65 v(xota2.tail)=0.6
.nodeset v(xota1.vcn)=0.65 v(xota2.vcn)=0.45 v(xota1.vcp)=0.4 v(xota2.vcp)=0.5

.control
op
let ota1_ua = -1e6*i(vdd1)
let ota2_ua = -1e6*i(vdd2)
let ocm1_v = 0.5*(v(o1p)+v(o1n))
let ocm2_v = 0.5*(v(o2p)+v(o2n))
print ota1_ua ota2_ua ocm1_v ocm2_v
print v(vbn1) v(cm1) v(xota1.tail) v(xota1.foldp) v(xota1.vcn) v(xota1.vcp) v(xota1.topp) v(ib1)
print v(vbn2) v(cm2) v(xota2.tail) v(xota2.foldp) v(xota2.vcn) v(xota2.vcp) v(xota2.topp) v(ib2)

ac dec 20 1 1g
let g1 = db(v(o1p)-v(o1n))
let g2 = db(v(o2p)-v(o2n))
let ph1 = 180/pi*cph(v(o1p)-v(o1n))
let ph2 = 180/pi*cph(v(o2p)-v(o2n))
meas ac gain1_db find g1 at=10
meas ac ugf1 when g1=0
meas ac phase1_deg find ph1 when g1=0
meas ac gain2_db find g2 at=10
meas ac ugf2 when g2=0
meas ac phase2_deg find ph2 when g2=0
let ugf1_mhz = ugf1/1e6
let ugf2_mhz = ugf2/1e6
print ugf1_mhz ugf2_mhz

noise v(o1p,o1n) vin lin 31 20k 50k
setplot noise1
let noise1_nv = 1e9*sqrt(mean(inoise_spectrum^2))
setplot ac1
noise v(o2p,o2n) vin lin 31 20k 50k
setplot noise3
let noise2_nv = 1e9*sqrt(mean(inoise_spectrum^2))
echo noise1_nv = $&noise1.noise1_nv
echo noise2_nv = $&noise3.noise2_nv
.endc
.end
