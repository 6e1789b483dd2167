* stability.sp  OTA1 and OTA2 loop gain in both phases, differential and common mode
* ==============================================================================
* stability.sp              Loop-gain phase margins of both integrators
* ==============================================================================
* Each loop is broken with a series voltage and a shunt current injection, run
* one after the other, and combined as T = (Tv*Ti - 1)/(Tv + Ti + 2), so the
* capacitive source and load at the break need no replica.

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

vdd    vdd    0 {vdd}
vrp    vrefp_src 0 0.9
vrn    vrefn_src 0 0.1
rrp    vrefp_src vrefp 20
rrn    vrefn_src vrefn 20
xref   vrefp vrefn vcmi vcmd vcmo vtp vtn vss refgen
xbias  vdd ib1 ib2 vdd vss bias

* ------------------------------------------------------------------------------
* Phases, held
* ------------------------------------------------------------------------------
* q1/q2 stand for every phase-1/phase-2 bus. The DAC holds bit 1, the trim
* mid-code, calibration and reset off.

vq1    q1     0 {vdd}
vq1b   q1b    0 0
vq2    q2     0 0
vq2b   q2b    0 {vdd}
vlo    lo     0 0

* ------------------------------------------------------------------------------
* First integrator and OTA1
* ------------------------------------------------------------------------------

xint1  0 0 xin_p xin_n vg_p vg_n x1_p x1_n x2_p x2_n vcmi vcmd vrefp vrefn vtp vtn
+      q1 q1 q1b q2 q2 q2b q1 q2 q2 lo q2b vdd lo lo lo lo lo vdd lo lo vdd vss integ1_core
xota1  a1p a1n x1_p x1_n a1c ib1 vbn1 vdd vss ota
* Wiring between the core and OTA1 and to integ2, as in honsa_dsm
cw_vg_p   vg_p vss 10f                                             $ wire estimate
cw_vg_n   vg_n vss 10f                                             $ wire estimate
cw_x1_p   x1_p vss 15f                                             $ wire estimate, to integ2
cw_x1_n   x1_n vss 15f                                             $ wire estimate, to integ2
xcm1   x1_p x1_n f1c vcmo vbn1 q1 q1b q2 q2b vdd vss cmfb
vss    vss    0 0

* Breaks: OTA1 takes inp = vg_n and inn = vg_p.
vi1p   a1p    vg_n dc 0 ac 0
vi1n   a1n    vg_p dc 0 ac 0
ii1p   0      a1p  dc 0 ac 0
ii1n   0      a1n  dc 0 ac 0
vi1c   a1c    f1c  dc 0 ac 0
ii1c   0      a1c  dc 0 ac 0

* ------------------------------------------------------------------------------
* Second integrator, OTA2 and comparator load
* ------------------------------------------------------------------------------

xint2  x1_p x1_n vg2_p vg2_n x2_p x2_n vcmi vcmd vrefp vrefn
+      q1 q1 q1b q2 q2 q2b q2 lo q2b vdd lo vdd vss integ2
xota2  a2p a2n x2_p x2_n a2c ib2 vbn2 vdd vss ota2
xcm2   x2_p x2_n f2c vcmo vbn2 q1 q1b q2 q2b vdd vss cmfb
xcl_p  x2_p   vss cap_cmim w=3.05u l=3.05u                   $ comparator input, 15 fF
xcl_n  x2_n   vss cap_cmim w=3.05u l=3.05u                   $ comparator input, 15 fF

vi2p   a2p    vg2_n dc 0 ac 0
vi2n   a2n    vg2_p dc 0 ac 0
ii2p   0      a2p  dc 0 ac 0
ii2n   0      a2n  dc 0 ac 0
vi2c   a2c    f2c  dc 0 ac 0
ii2c   0      a2c  dc 0 ac 0

* ------------------------------------------------------------------------------
* Operating point of the floating nodes
* ------------------------------------------------------------------------------
* Summing nodes and cmfb nodes have only capacitors at DC. 1 TH inductors,
* open from 1 Hz up, tie the summing nodes to VCMI and close an ideal DC
* common-mode loop on each cmfb node.

lg1p   vg_p   vcmi 1t
lg1n   vg_n   vcmi 1t
lg2p   vg2_p  vcmi 1t
lg2n   vg2_n  vcmi 1t
bfix1  fx1    0 v = v(vbn1) + (0.5*(v(x1_p)+v(x1_n)) - v(vcmo))
lfix1  fx1    f1c 1t
bfix2  fx2    0 v = v(vbn2) + (0.5*(v(x2_p)+v(x2_n)) - v(vcmo))
lfix2  fx2    f2c 1t

* Switch-isolated plates (Cr and Cs2 bottoms in phase 2) float at DC, so every
* node gets 1 Tohm to ground.
*
* ngspice solves the operating point again before each of the 16 sweeps. With
* nodesets on the bias cell's tt levels alone, every solve needed gmin stepping
* and, at ss_cold, source stepping too: 100 to 130 s of a run at ss_cold. The
* nodesets below are midway between the levels of the four corners in phase
* 1, taken as offsets from VDD where those spread less; the bias cell's nodes
* take their ss_cold levels, since the beta multiplier's start is the one that
* Newton misses there from the midway levels. From them Newton converges
* directly at every corner, and a run takes about 5 s. The phase margins moved
* by at most 0.054 deg at the locked corners (ota1_phase_margin at ss_cold,
* 69.53 to 69.48 deg) and 0.17 deg at the crossings (ss_cold_bcs, 68.69 to
* 68.52 deg).
.option rshunt=1e12
.nodeset v(vrefp)=0.9 v(vrefn)=0.1 v(vcmi)=0.3 v(vcmd)=0.5 v(vtp)=0.532 v(vtn)=0.468 v(vcmo)=0.55
.nodeset v(xbias.ngate)=0.320 v(xbias.pgate)={vdd - 0.541} v(xbias.ncas)=0.670 v(xbias.source)=0.047
.nodeset v(xbias.drain2)=0.352 v(xbias.kick)=0 v(xbias.drain9)=0.316 v(xbias.drain10)=0.315
.nodeset v(ib1)={vdd - 0.533} v(ib2)={vdd - 0.544} v(vbn1)=0.368 v(vbn2)=0.274
.nodeset v(x1_p)=0.542 v(x1_n)=0.542 v(x2_p)=0.537 v(x2_n)=0.537
.nodeset v(f1c)=0.359 v(a1c)=0.359 v(f2c)=0.261 v(a2c)=0.261
.nodeset v(xcm1.bot)=0.368 v(xcm1.topn)=0.550 v(xcm1.topp)=0.550 v(xcm2.bot)=0.274 v(xcm2.topn)=0.550 v(xcm2.topp)=0.550
.nodeset v(xota1.fcas)=0.216 v(xota1.foldn)=0.224 v(xota1.foldp)=0.224 v(xota1.nrep)=0.084 v(xota1.srcn)=0.082 v(xota1.srcp)=0.082
.nodeset v(xota1.tail)=0.599 v(xota1.topn)={vdd - 0.252} v(xota1.topp)={vdd - 0.252} v(xota1.vcn)=0.526 v(xota1.vcp)={vdd - 0.704}
.nodeset v(xota2.fcas)=0.198 v(xota2.foldn)=0.204 v(xota2.foldp)=0.204 v(xota2.tail)=0.642
.nodeset v(xota2.topn)={vdd - 0.189} v(xota2.topp)={vdd - 0.189} v(xota2.vcn)=0.464 v(xota2.vcp)={vdd - 0.622}

.control
op
let vsup = v(vdd)
set vs = "$&vsup"

* phase 1
alter vq1 dc = $vs
alter vq1b dc = 0
alter vq2 dc = 0
alter vq2b dc = $vs
alter vi1p acmag = 1
alter vi1n acmag = 1
alter vi1n acphase = 180
ac dec 20 1k 10g
let tv = -(v(vg_n) - v(vg_p))/(v(a1p) - v(a1n))
alter vi1p acmag = 0
alter vi1n acmag = 0
alter ii1p acmag = 1
alter ii1n acmag = 1
alter ii1n acphase = 180
ac dec 20 1k 10g
let id = (i(vi1p) - i(vi1n))/2
let ti = id/(1 - id)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_1_ph1 when tdb=0 fall=1
meas ac ph_1_ph1 find tph when tdb=0 fall=1
let pm_1_ph1 = 180 + ph_1_ph1
let ugf_1_ph1_mhz = ugf_1_ph1/1e6
echo pm_1_ph1 = $&pm_1_ph1 deg at $&ugf_1_ph1_mhz MHz
set pm_1_ph1 = "$&pm_1_ph1"
alter ii1p acmag = 0
alter ii1n acmag = 0
alter vi1c acmag = 1
ac dec 20 1k 10g
let tv = -v(f1c)/v(a1c)
alter vi1c acmag = 0
alter ii1c acmag = 1
ac dec 20 1k 10g
let id = i(vi1c)
let ti = id/(1 - id)
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_c1_ph1 when tdb=0 fall=1
meas ac ph_c1_ph1 find tph when tdb=0 fall=1
let pm_c1_ph1 = 180 + ph_c1_ph1
let ugf_c1_ph1_mhz = ugf_c1_ph1/1e6
echo pm_c1_ph1 = $&pm_c1_ph1 deg at $&ugf_c1_ph1_mhz MHz
set pm_c1_ph1 = "$&pm_c1_ph1"
alter ii1c acmag = 0
alter vi2p acmag = 1
alter vi2n acmag = 1
alter vi2n acphase = 180
ac dec 20 1k 10g
let tv = -(v(vg2_n) - v(vg2_p))/(v(a2p) - v(a2n))
alter vi2p acmag = 0
alter vi2n acmag = 0
alter ii2p acmag = 1
alter ii2n acmag = 1
alter ii2n acphase = 180
ac dec 20 1k 10g
let id = (i(vi2p) - i(vi2n))/2
let ti = id/(1 - id)
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_2_ph1 when tdb=0 fall=1
meas ac ph_2_ph1 find tph when tdb=0 fall=1
let pm_2_ph1 = 180 + ph_2_ph1
let ugf_2_ph1_mhz = ugf_2_ph1/1e6
echo pm_2_ph1 = $&pm_2_ph1 deg at $&ugf_2_ph1_mhz MHz
set pm_2_ph1 = "$&pm_2_ph1"
alter ii2p acmag = 0
alter ii2n acmag = 0
alter vi2c acmag = 1
ac dec 20 1k 10g
let tv = -v(f2c)/v(a2c)
alter vi2c acmag = 0
alter ii2c acmag = 1
ac dec 20 1k 10g
let id = i(vi2c)
let ti = id/(1 - id)
let t = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_c2_ph1 when tdb=0 fall=1
meas ac ph_c2_ph1 find tph when tdb=0 fall=1
let pm_c2_ph1 = 180 + ph_c2_ph1
let ugf_c2_ph1_mhz = ugf_c2_ph1/1e6
echo pm_c2_ph1 = $&pm_c2_ph1 deg at $&ugf_c2_ph1_mhz MHz
set pm_c2_ph1 = "$&pm_c2_ph1"
alter ii2c acmag = 0

* phase 2
alter vq1 dc = 0
alter vq1b dc = $vs
alter vq2 dc = $vs
alter vq2b dc = 0
alter vi1p acmag = 1
alter vi1n acmag = 1
alter vi1n acphase = 180
ac dec 20 1k 10g
let tv = -(v(vg_n) - v(vg_p))/(v(a1p) - v(a1n))
alter vi1p acmag = 0
alter vi1n acmag = 0
alter ii1p acmag = 1
alter ii1n acmag = 1
alter ii1n acphase = 180
ac dec 20 1k 10g
let id = (i(vi1p) - i(vi1n))/2
let ti = id/(1 - id)
let t = (ac9.tv*ti - 1)/(ac9.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_1_ph2 when tdb=0 fall=1
meas ac ph_1_ph2 find tph when tdb=0 fall=1
let pm_1_ph2 = 180 + ph_1_ph2
let ugf_1_ph2_mhz = ugf_1_ph2/1e6
echo pm_1_ph2 = $&pm_1_ph2 deg at $&ugf_1_ph2_mhz MHz
set pm_1_ph2 = "$&pm_1_ph2"
alter ii1p acmag = 0
alter ii1n acmag = 0
alter vi1c acmag = 1
ac dec 20 1k 10g
let tv = -v(f1c)/v(a1c)
alter vi1c acmag = 0
alter ii1c acmag = 1
ac dec 20 1k 10g
let id = i(vi1c)
let ti = id/(1 - id)
let t = (ac11.tv*ti - 1)/(ac11.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_c1_ph2 when tdb=0 fall=1
meas ac ph_c1_ph2 find tph when tdb=0 fall=1
let pm_c1_ph2 = 180 + ph_c1_ph2
let ugf_c1_ph2_mhz = ugf_c1_ph2/1e6
echo pm_c1_ph2 = $&pm_c1_ph2 deg at $&ugf_c1_ph2_mhz MHz
set pm_c1_ph2 = "$&pm_c1_ph2"
alter ii1c acmag = 0
alter vi2p acmag = 1
alter vi2n acmag = 1
alter vi2n acphase = 180
ac dec 20 1k 10g
let tv = -(v(vg2_n) - v(vg2_p))/(v(a2p) - v(a2n))
alter vi2p acmag = 0
alter vi2n acmag = 0
alter ii2p acmag = 1
alter ii2n acmag = 1
alter ii2n acphase = 180
ac dec 20 1k 10g
let id = (i(vi2p) - i(vi2n))/2
let ti = id/(1 - id)
let t = (ac13.tv*ti - 1)/(ac13.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_2_ph2 when tdb=0 fall=1
meas ac ph_2_ph2 find tph when tdb=0 fall=1
let pm_2_ph2 = 180 + ph_2_ph2
let ugf_2_ph2_mhz = ugf_2_ph2/1e6
echo pm_2_ph2 = $&pm_2_ph2 deg at $&ugf_2_ph2_mhz MHz
set pm_2_ph2 = "$&pm_2_ph2"
alter ii2p acmag = 0
alter ii2n acmag = 0
alter vi2c acmag = 1
ac dec 20 1k 10g
let tv = -v(f2c)/v(a2c)
alter vi2c acmag = 0
alter ii2c acmag = 1
ac dec 20 1k 10g
let id = i(vi2c)
let ti = id/(1 - id)
let t = (ac15.tv*ti - 1)/(ac15.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_c2_ph2 when tdb=0 fall=1
meas ac ph_c2_ph2 find tph when tdb=0 fall=1
let pm_c2_ph2 = 180 + ph_c2_ph2
let ugf_c2_ph2_mhz = ugf_c2_ph2/1e6
echo pm_c2_ph2 = $&pm_c2_ph2 deg at $&ugf_c2_ph2_mhz MHz
set pm_c2_ph2 = "$&pm_c2_ph2"
alter ii2c acmag = 0

* worst phase
let pm1_deg = $pm_1_ph1
if $pm_1_ph2 < $pm_1_ph1
  let pm1_deg = $pm_1_ph2
end
echo pm1_deg = $&pm1_deg
let cmpm1_deg = $pm_c1_ph1
if $pm_c1_ph2 < $pm_c1_ph1
  let cmpm1_deg = $pm_c1_ph2
end
echo cmpm1_deg = $&cmpm1_deg
let pm2_deg = $pm_2_ph1
if $pm_2_ph2 < $pm_2_ph1
  let pm2_deg = $pm_2_ph2
end
echo pm2_deg = $&pm2_deg
let cmpm2_deg = $pm_c2_ph1
if $pm_c2_ph2 < $pm_c2_ph1
  let cmpm2_deg = $pm_c2_ph2
end
echo cmpm2_deg = $&cmpm2_deg
.endc
.end
