* refgen.sp  Reference ladder bench
* ==============================================================================
* refgen.sp                 Ladder taps, settling and switched-load ripple
* ==============================================================================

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
* Phases
* ------------------------------------------------------------------------------
* The load starts switching at 40 us, once the static figures are taken.
vph1  ph1  0 pulse(0 {vdd} 40u        1n 1n 71.125n 156.25n)
vph2  ph2  0 pulse(0 {vdd} 40.078125u 1n 1n 71.125n 156.25n)
vph1b ph1b 0 pulse({vdd} 0 40u        1n 1n 71.125n 156.25n)
vph2b ph2b 0 pulse({vdd} 0 40.078125u 1n 1n 71.125n 156.25n)

* ------------------------------------------------------------------------------
* Integrator stand-in loads
* ------------------------------------------------------------------------------
* VCMI resets top plates that sit in phase 2 on summing nodes 40 mV apart. Their
* common mode is VCMI in steady state, so only switch charge is left. A common-mode
* error on them shifts VCMI by about 0.6 of itself.
vsump sump 0 0.32
vsumn sumn 0 0.28
xs1   vcmi  ph1  topp  0   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2   sump  ph2  topp  0   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3   vcmi  ph1  topn  0   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs4   sumn  ph2  topn  0   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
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

.control
save v(vcmi) v(vcmd) v(vcmo) v(vtp) v(vtn) i(vsrcp)
tran 2n 80u uic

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

* Switched load, last clock
* Phase 1 ends at 79.9159 us and phase 2 at 79.994 us.
meas tran e1cmi find v(vcmi) at=79.915u
meas tran e2cmi find v(vcmi) at=79.993u
meas tran e1tn  find v(vtn)  at=79.915u
meas tran e2tn  find v(vtn)  at=79.993u
meas tran e1cmd find v(vcmd) at=79.915u
meas tran e2cmd find v(vcmd) at=79.993u
meas tran e1tp  find v(vtp)  at=79.915u
meas tran e2tp  find v(vtp)  at=79.993u
meas tran e1cmo find v(vcmo) at=79.915u
meas tran e2cmo find v(vcmo) at=79.993u
meas tran ppcmi pp  v(vcmi) from=79.84375u to=80u
meas tran pptn  pp  v(vtn)  from=79.84375u to=80u
meas tran ppcmd pp  v(vcmd) from=79.84375u to=80u
meas tran pptp  pp  v(vtp)  from=79.84375u to=80u
meas tran ppcmo pp  v(vcmo) from=79.84375u to=80u
meas tran lcmi  avg v(vcmi) from=76u to=80u
meas tran ltn   avg v(vtn)  from=76u to=80u
meas tran lcmd  avg v(vcmd) from=76u to=80u
meas tran ltp   avg v(vtp)  from=76u to=80u
meas tran lcmo  avg v(vcmo) from=76u to=80u

* Figures
let vcmi_v          = scmi
let vtn_v           = stn
let vcmd_v          = scmd
let vtp_v           = stp
let vcmo_v          = scmo
let vtrim_mv        = (stp - stn) * 1e3
let iladder_ua      = -iladder * 1e6
let t_settle_us     = (tworst - 2u) * 1e6
let ripple_vcmi_mv  = abs(e1cmi - e2cmi) * 1e3
let ripple_vtn_mv   = abs(e1tn  - e2tn)  * 1e3
let ripple_vcmd_mv  = abs(e1cmd - e2cmd) * 1e3
let ripple_vtp_mv   = abs(e1tp  - e2tp)  * 1e3
let ripple_vcmo_mv  = abs(e1cmo - e2cmo) * 1e3
let spike_vcmi_mv   = ppcmi * 1e3
let spike_vtn_mv    = pptn  * 1e3
let spike_vcmd_mv   = ppcmd * 1e3
let spike_vtp_mv    = pptp  * 1e3
let spike_vcmo_mv   = ppcmo * 1e3
let shift_vcmi_mv   = (lcmi - scmi) * 1e3
let shift_vtn_mv    = (ltn  - stn)  * 1e3
let shift_vcmd_mv   = (lcmd - scmd) * 1e3
let shift_vtp_mv    = (ltp  - stp)  * 1e3
let shift_vcmo_mv   = (lcmo - scmo) * 1e3
let vtrim_loaded_mv = (ltp - ltn) * 1e3
print vcmi_v vtn_v vcmd_v vtp_v vcmo_v vtrim_mv iladder_ua t_settle_us
print ripple_vcmi_mv ripple_vtn_mv ripple_vcmd_mv ripple_vtp_mv ripple_vcmo_mv
print spike_vcmi_mv spike_vtn_mv spike_vcmd_mv spike_vtp_mv spike_vcmo_mv
print shift_vcmi_mv shift_vtn_mv shift_vcmd_mv shift_vtp_mv shift_vcmo_mv vtrim_loaded_mv
.endc
.end
