* startup.sp  Bias start-up bench
* ==============================================================================
* startup.sp                Bias start-up after supply ramp and enable
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------------
* The supply ramps in 10 us and en rises 10 us after it reaches vdd, so the core
* starts from zero current at full supply. Settling is timed from 20 us.
vdd  vdd  0 pwl(0 0 10u {vdd})
ven  en   0 pwl(0 0 20u 0 20.001u {vdd})

vsensed vdd     vddbias 0
xdut    en ibias1 ibias2 vddbias 0 bias

* ------------------------------------------------------------------------------
* OTA loads
* ------------------------------------------------------------------------------
* Both OTAs sit at their bias points: inputs at VCMI, outputs pulled to VCMO,
* and cmfb tied to the OTA's own vbn replica in place of the CMFB block.
vcmi    cmi   0      0.3
vcmo    cmo   0      0.55
vsense1 ota1  ibias1 0
vsense2 ota2  ibias2 0
xota1   cmi cmi out1p out1n vbn1 ota1 vbn1 vdd 0 ota
xota2   cmi cmi out2p out2n vbn2 ota2 vbn2 vdd 0 ota2
rout1p  out1p cmo    100k
rout1n  out1n cmo    100k
rout2p  out2p cmo    100k
rout2n  out2n cmo    100k

.control
save i(vsense1) i(vsense2) i(vsensed) i(ven) v(ota1)
tran 10n 120u uic

* Final values and off state
* The block's own current is its supply, both outputs and the en pull-up.
meas tran ifinal  avg i(vsense1) from=100u to=120u
meas tran ifinal2 avg i(vsense2) from=100u to=120u
meas tran ivdd    avg i(vsensed) from=100u to=120u
meas tran ien     avg i(ven)     from=100u to=120u
meas tran ioff    avg i(vsensed) from=18u  to=19.9u
meas tran ioff1   avg i(vsense1) from=18u  to=19.9u
meas tran ioff2   avg i(vsense2) from=18u  to=19.9u

* Settling into a 1 % band
let band = abs(i(vsense1) - ifinal) - 0.01 * ifinal
meas tran tlast when band=0 cross=last

* Figures
let t_settle_us = (tlast - 20u) * 1e6
let ibias1_ua   = ifinal * 1e6
let ibias2_ua   = ifinal2 * 1e6
let itotal_ua   = (ivdd + ifinal + ifinal2 - ien) * 1e6
let ioff_na     = (ioff + ioff1 + ioff2) * 1e9
let vbias1_v    = v(ota1)[length(v(ota1)) - 1]
print t_settle_us ibias1_ua ibias2_ua itotal_ua ioff_na vbias1_v
.endc
.end
