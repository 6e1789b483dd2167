* refgen.sp  Reference ladder bench
* ==============================================================================
* refgen.sp                 Ladder taps, precharge wait and switched-load ripple
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* The first run takes the static taps with xin at rest on VCMI. The second
* starts xin at VDD, raises cal at tcal and starts the clock with it. The wait
* is read against the level at the end of the tail, still in calibration. cal
* falls at trel and the run ends with 64 clocks of conversion, where the
* ripple is read.
*
* The static taps need a run of their own because at ff_hot the cal switch,
* off with 1 V across it, leaks enough from xin at VDD to lift VCMI by 3 mV.
.param tclk        = 156.25n
.param tcal        = 40u
.param wait_clocks = 1024
.param tail_clocks = 256
.param trel        = {tcal + (wait_clocks + tail_clocks)*tclk}
.param tend        = {trel + 64*tclk}
.param xin_start   = 0.3
.csparam tclk       = {tclk}
.csparam tcal       = {tcal}
.csparam wait_count = {wait_clocks}
.csparam trel       = {trel}
.csparam tend       = {tend}
.csparam vdd_level  = {vdd}

* ------------------------------------------------------------------------------
* References
* ------------------------------------------------------------------------------
* Both references ramp in over 1 us and are final at 2 us, through 100 Ohm each.
vsrcp srcp 0 pwl(0 0 1u 0 2u 0.9)
vsrcn srcn 0 pwl(0 0 1u 0 2u 0.1)
rsrcp srcp vrefp 100
rsrcn srcn vrefn 100
vdd   vdd  0 {vdd}

xdut vrefp vrefn vcmi vcmd vcmo vtp vtn 0 refgen

* ------------------------------------------------------------------------------
* Coupling capacitors in calibration
* ------------------------------------------------------------------------------
* Cc, the cal switches and the pseudo-resistors as in integ1_core, which
* cannot be placed here without its OTA. The LNA holds its side at 0.6 V
* through 1 kOhm. In the second run both xin nodes start at VDD, the worst
* start a power-up allows, because the precharge moves the most charge from there and the cal
* switch passes it slowly once VCMI, its source, has risen. The
* pseudo-resistors take less than 1 mV off xin before cal rises.
*
* The kit's MIM model hides its capacitor behind an inner node, so the
* starting charge of Cc is given by its own ic. An .ic on xin alone is lost
* in the first step.
vlna    lna   0 0.6
rlna_p  lna   lna_p 1k
rlna_n  lna   lna_n 1k
vcal    cal   0 pwl(0 0 {tcal} 0 {tcal + 1n} {vdd} {trel} {vdd} {trel + 1n} 0)

xcc_p   xin_p lna_p cap_cmim w=218u l=218u ic={xin_start - 0.6}   $ 71.3 pF, Cc in one instance
xcc_n   xin_n lna_n cap_cmim w=218u l=218u ic={xin_start - 0.6}
xmpr1_p xin_p xin_p prm_p prm_p sg13_lv_pmos w=0.3u l=5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmpr2_p vcmi  vcmi  prm_p prm_p sg13_lv_pmos w=0.3u l=5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmpr1_n xin_n xin_n prm_n prm_n sg13_lv_pmos w=0.3u l=5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmpr2_n vcmi  vcmi  prm_n prm_n sg13_lv_pmos w=0.3u l=5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmcal_p xin_p cal   vcmi  0     sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcal_n xin_n cal   vcmi  0     sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cw_xinp xin_p 0     20f
cw_xinn xin_n 0     20f

.ic v(xin_p)={xin_start} v(xin_n)={xin_start} v(prm_p)={xin_start} v(prm_n)={xin_start}
.ic v(lna_p)=0.6 v(lna_n)=0.6

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------
vph1  ph1  0 pulse(0 {vdd} {tcal}                1n 1n 71.125n {tclk})
vph2  ph2  0 pulse(0 {vdd} {tcal + 78.125n}      1n 1n 71.125n {tclk})
vph1b ph1b 0 pulse({vdd} 0 {tcal}                1n 1n 71.125n {tclk})
vph2b ph2b 0 pulse({vdd} 0 {tcal + 78.125n}      1n 1n 71.125n {tclk})
vph2c ph2c 0 pulse(0 {vdd} {trel + 78.125n}      1n 1n 71.125n {tclk})

* ------------------------------------------------------------------------------
* Integrator stand-in loads
* ------------------------------------------------------------------------------
* VCMI resets top plates that sit in phase 2 on summing nodes 40 mV apart. Their
* common mode is VCMI in steady state, so only switch charge is left. A common-mode
* error on them shifts VCMI by about 0.6 of itself.
*
* While cal is high Cs1 is idle and the summing nodes follow VCMI, so the
* plates stay on VCMI until trel. Left switching against the fixed 0.3 V
* below, they would pull VCMI back as a 100 kOhm switched resistor and halve
* the precharge time.
vsump sump 0 0.32
vsumn sumn 0 0.28
xs1   vcmi  ph1  topp  0   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2   sump  ph2c topp  0   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3   vcmi  ph1  topn  0   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs4   sumn  ph2c topn  0   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcl1  topp  0    cap_cmim w=22u l=22u $ 0.75 pF of top plates per side
xcl2  topn  0    cap_cmim w=22u l=22u

* VCMD resets DAC and trim bottom plates, which go to VREFP on one side and
* VREFN on the other in phase 2. VREFP needs a PMOS switch. Levels near 0.5 V
* go through transmission gates, because a lone NMOS does not settle there at
* 1.08 V and -10 C and a plate left short of VCMD leaves net charge on the tap.
xs5n  vcmd  ph1  botp  0   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs5p  vcmd  ph1b botp  vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs6   vrefp ph2b botp  vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs7n  vcmd  ph1  botn  0   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs7p  vcmd  ph1b botn  vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs8   vrefn ph2  botn  0   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcl3  botp  0    cap_cmim w=18u l=18u $ 0.5 pF of DAC and trim per side
xcl4  botn  0    cap_cmim w=18u l=18u

* VTP and VTN each switch a full trim array by 32 mV against VCMD.
xs9n  vtp   ph2  trimp 0   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs9p  vtp   ph2b trimp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs10n vcmd  ph1  trimp 0   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs10p vcmd  ph1b trimp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs11n vtn   ph2  trimn 0   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs11p vtn   ph2b trimn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs12n vcmd  ph1  trimn 0   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs12p vcmd  ph1b trimn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcl5  trimp 0    cap_cmim w=9.3u l=9.3u $ 0.13 pF, all 63 trim units
xcl6  trimn 0    cap_cmim w=9.3u l=9.3u

* VCMO refreshes CMFB capacitors against outputs 0.2 V apart.
voutp outp 0 0.65
voutn outn 0 0.45
xs13n vcmo  ph1  cmfbp 0   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs13p vcmo  ph1b cmfbp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs14n outp  ph2  cmfbp 0   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs14p outp  ph2b cmfbp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs15n vcmo  ph1  cmfbn 0   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs15p vcmo  ph1b cmfbn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs16n outn  ph2  cmfbn 0   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs16p outn  ph2b cmfbn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcl7  cmfbp 0    cap_cmim w=5.6u l=5.6u $ 0.05 pF per side
xcl8  cmfbn 0    cap_cmim w=5.6u l=5.6u

* Without a maximum step, ngspice holds every step to the print step. At
* 10 ns, a sixteenth of a clock, the run costs half of what it did at 2 ns;
* over the four corners vcmi_wait_error moved by at most 0.5 uV (0.0086 to
* 0.0085 mV at ss_cold), but the ripple, spike and shift figures of the last
* clocks moved by up to 0.74 mV (shift of VCMD at ss_cold), so they are
* indications, not figures for the datasheet.
.control
save v(vcmi) v(vcmd) v(vcmo) v(vtp) v(vtn) i(vsrcp)
tran 10n $&tcal uic

* Static taps
meas tran scmi    avg v(vcmi)  from=38u to=40u
meas tran stn     avg v(vtn)   from=38u to=40u
meas tran scmd    avg v(vcmd)  from=38u to=40u
meas tran stp     avg v(vtp)   from=38u to=40u
meas tran scmo    avg v(vcmo)  from=38u to=40u
meas tran iladder avg i(vsrcp) from=38u to=40u

* Settling into 1 mV
let dcmi = abs(v(vcmi) - scmi) - 1m
let dtn  = abs(v(vtn)  - stn)  - 1m
let dcmd = abs(v(vcmd) - scmd) - 1m
let dtp  = abs(v(vtp)  - stp)  - 1m
let dcmo = abs(v(vcmo) - scmo) - 1m
meas tran tcmi when dcmi=0 from=0 to=40u cross=last
meas tran ttn  when dtn=0  from=0 to=40u cross=last
meas tran tcmd when dcmd=0 from=0 to=40u cross=last
meas tran ttp  when dtp=0  from=0 to=40u cross=last
meas tran tcmo when dcmo=0 from=0 to=40u cross=last
let tworst = tcmi
if ttn > tworst
  let tworst = ttn
end
if tcmd > tworst
  let tworst = tcmd
end
if ttp > tworst
  let tworst = ttp
end
if tcmo > tworst
  let tworst = tcmo
end

* Precharge from VDD
alterparam xin_start = $&vdd_level
reset
tran 10n $&tend uic

* Precharge wait
* Each tap is read at the same point of a clock at the end of the wait and at
* the end of the tail, so that the ripple cancels. VCMI and VCMD are read as
* phase 1 ends and VTP - VTN as phase 2 ends.
let twait = tcal + wait_count*tclk
let thalf = tcal + wait_count*tclk/2
let tw1   = twait - 85n
let tw2   = twait - 7n
let th1   = thalf - 85n
let tf1   = trel - 85n
let tf2   = trel - 7n
meas tran peakcmi max  v(vcmi) from=$&tcal to=$&twait
meas tran wcmi    find v(vcmi) at=$&tw1
meas tran hcmi    find v(vcmi) at=$&th1
meas tran fcmi    find v(vcmi) at=$&tf1
meas tran wcmd    find v(vcmd) at=$&tw1
meas tran fcmd    find v(vcmd) at=$&tf1
meas tran wtp     find v(vtp)  at=$&tw2
meas tran wtn     find v(vtn)  at=$&tw2
meas tran ftp     find v(vtp)  at=$&tf2
meas tran ftn     find v(vtn)  at=$&tf2

* Switched load, last clock
* Phase 1 ends 85 ns and phase 2 ends 7 ns before the clock does.
let te1 = tend - 85n
let te2 = tend - 7n
let tl0 = tend - tclk
let tl4 = tend - 4u
meas tran e1cmi find v(vcmi) at=$&te1
meas tran e2cmi find v(vcmi) at=$&te2
meas tran e1tn  find v(vtn)  at=$&te1
meas tran e2tn  find v(vtn)  at=$&te2
meas tran e1cmd find v(vcmd) at=$&te1
meas tran e2cmd find v(vcmd) at=$&te2
meas tran e1tp  find v(vtp)  at=$&te1
meas tran e2tp  find v(vtp)  at=$&te2
meas tran e1cmo find v(vcmo) at=$&te1
meas tran e2cmo find v(vcmo) at=$&te2
meas tran ppcmi pp  v(vcmi) from=$&tl0 to=$&tend
meas tran pptn  pp  v(vtn)  from=$&tl0 to=$&tend
meas tran ppcmd pp  v(vcmd) from=$&tl0 to=$&tend
meas tran pptp  pp  v(vtp)  from=$&tl0 to=$&tend
meas tran ppcmo pp  v(vcmo) from=$&tl0 to=$&tend
meas tran lcmi  avg v(vcmi) from=$&tl4 to=$&tend
meas tran ltn   avg v(vtn)  from=$&tl4 to=$&tend
meas tran lcmd  avg v(vcmd) from=$&tl4 to=$&tend
meas tran ltp   avg v(vtp)  from=$&tl4 to=$&tend
meas tran lcmo  avg v(vcmo) from=$&tl4 to=$&tend

* Figures
let vcmi_v                  = tran1.scmi
let vtn_v                   = tran1.stn
let vcmd_v                  = tran1.scmd
let vtp_v                   = tran1.stp
let vcmo_v                  = tran1.scmo
let vtrim_mv                = (vtp_v - vtn_v) * 1e3
let iladder_ua              = -tran1.iladder * 1e6
let t_settle_us             = (tran1.tworst - 2u) * 1e6
let wait_clocks             = wait_count
let vcmi_peak_v             = peakcmi
let vcmi_wait_error_mv      = (wcmi - fcmi) * 1e3
let vcmi_half_wait_error_mv = (hcmi - fcmi) * 1e3
let vcmd_wait_error_mv      = (wcmd - fcmd) * 1e3
let vtrim_wait_error_mv     = ((wtp - wtn) - (ftp - ftn)) * 1e3
let ripple_vcmi_mv          = abs(e1cmi - e2cmi) * 1e3
let ripple_vtn_mv           = abs(e1tn  - e2tn)  * 1e3
let ripple_vcmd_mv          = abs(e1cmd - e2cmd) * 1e3
let ripple_vtp_mv           = abs(e1tp  - e2tp)  * 1e3
let ripple_vcmo_mv          = abs(e1cmo - e2cmo) * 1e3
let spike_vcmi_mv           = ppcmi * 1e3
let spike_vtn_mv            = pptn  * 1e3
let spike_vcmd_mv           = ppcmd * 1e3
let spike_vtp_mv            = pptp  * 1e3
let spike_vcmo_mv           = ppcmo * 1e3
let shift_vcmi_mv           = (lcmi - vcmi_v) * 1e3
let shift_vtn_mv            = (ltn  - vtn_v)  * 1e3
let shift_vcmd_mv           = (lcmd - vcmd_v) * 1e3
let shift_vtp_mv            = (ltp  - vtp_v)  * 1e3
let shift_vcmo_mv           = (lcmo - vcmo_v) * 1e3
let vtrim_loaded_mv         = (ltp - ltn) * 1e3
print vcmi_v vtn_v vcmd_v vtp_v vcmo_v vtrim_mv iladder_ua t_settle_us
print wait_clocks vcmi_peak_v vcmi_wait_error_mv vcmi_half_wait_error_mv
print vcmd_wait_error_mv vtrim_wait_error_mv
print ripple_vcmi_mv ripple_vtn_mv ripple_vcmd_mv ripple_vtp_mv ripple_vcmo_mv
print spike_vcmi_mv spike_vtn_mv spike_vcmd_mv spike_vtp_mv spike_vcmo_mv
print shift_vcmi_mv shift_vtn_mv shift_vcmd_mv shift_vtp_mv shift_vcmo_mv vtrim_loaded_mv
.endc
.end
