* highpass_core.sp  Step decay at the coupling node of the first integrator core
* ==============================================================================
* highpass_core.sp          Step decay at xin, integ1_core alone
* ==============================================================================
* The configuration of the drawn core holds integ1_core alone, so the
* references, the summing-node hold and the phases come from bench sources.
* The phases keep clkgen's order and its delays at tt, read 50 % to 50 %
* against the modulator bench's ph1 and ph2 with the loads of clkgen.sp.

.param tclk   = 156.25n
.param tsmp   = 114n
.param count  = 160
.param t_step = 2u
.param step   = 0.2

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut      inp inn xin_p xin_n vg_p vg_n x1_p x1_n x2_p x2_n vcmi vcmd vrefp vrefn
+         vtp vtn p1 p1d p1db p2 p2d p2db p1c p2c dn1 dn0 dpb1 dpb0
+         trim0 trim1 trim2 trim3 trim4 trim5 cal rst vdd 0 integ1_core

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd       vdd       0 {vdd}
vrp       vrefp_src 0 0.9
vrn       vrefn_src 0 0.1
vcmi      vcmi_src  0 0.3
vcmd      vcmd_src  0 0.5
vtp       vtp_src   0 0.5326
vtn       vtn_src   0 0.4674
rrp       vrefp_src vrefp 20
rrn       vrefn_src vrefn 20
rcmi      vcmi_src  vcmi  20
rcmd      vcmd_src  vcmd  20
rtp       vtp_src   vtp   20
rtn       vtn_src   vtn   20

* ------------------------------------------------------------------------------
* OTA1 and the second integrator, as the core sees them
* ------------------------------------------------------------------------------
* The summing nodes sit at VCMI, where OTA1 holds them in phase 2. x1 has a
* DC path to its common mode, and x2 rests at the same level on both sides,
* so Cr moves no differential charge.
vsum_p    vg_p  0 0.3
vsum_n    vg_n  0 0.3
vcmx      cmx   0 0.55
rx1_p     x1_p  cmx 100k
rx1_n     x1_n  cmx 100k
vx2_p     x2_p  0 0.55
vx2_n     x2_n  0 0.55

* ------------------------------------------------------------------------------
* Step at the source
* ------------------------------------------------------------------------------
vsp       lna_p  0      0.6
vsn       lna_n  0      0.6
vstp      step_p lna_p  pwl(0 0 {t_step} 0 {t_step + 1n} {step/2})
vstn      step_n lna_n  pwl(0 0 {t_step} 0 {t_step + 1n} {-step/2})
rsp       step_p inp 1k
rsn       step_n inn 1k

* ------------------------------------------------------------------------------
* Phases, as clkgen makes them
* ------------------------------------------------------------------------------
* Phase 1 is high at the start, as in the modulator's bench. Each edge is
* placed 0.5 ns ahead of clkgen's 50 % crossing at tt, so the top plates
* open on p1c 1.4 ns before the bottom plates on p1d.
*
* The complements and the DAC selects move on the edges of p1d and p2d,
* where clkgen has them up to 0.6 ns apart. Every separate edge costs the
* step control about ten time points, and the decay at xin does not see
* the difference (19.433 against 19.424 us at tt, 39 against 65 CPU-seconds).
vp1       p1_src   0 pulse({vdd} 0 71.85n 1n 1n 83.1n  {tclk})
vp1c      p1c_src  0 pulse({vdd} 0 71.85n 1n 1n 83.1n  {tclk})
vp1d      p1d_src  0 pulse({vdd} 0 73.25n 1n 1n 82.5n  {tclk})
vp1db     p1db_src 0 pulse(0 {vdd} 73.25n 1n 1n 82.5n  {tclk})
vp2       p2_src   0 pulse(0 {vdd} 77.85n 1n 1n 71.1n  {tclk})
vp2c      p2c_src  0 pulse(0 {vdd} 77.85n 1n 1n 71.1n  {tclk})
vp2d      p2d_src  0 pulse(0 {vdd} 78.65n 1n 1n 71.75n {tclk})
vp2db     p2db_src 0 pulse({vdd} 0 78.65n 1n 1n 71.75n {tclk})
rp1       p1_src   p1   1k
rp1c      p1c_src  p1c  1k
rp1d      p1d_src  p1d  1k
rp1db     p1db_src p1db 1k
rp2       p2_src   p2   1k
rp2c      p2c_src  p2c  1k
rp2d      p2d_src  p2d  1k
rp2db     p2db_src p2db 1k

* ------------------------------------------------------------------------------
* DAC selects, decisions alternating
* ------------------------------------------------------------------------------
* The DAC charge lands on the held summing nodes and never reaches xin, so
* any pattern serves. Bit 1 in even clocks, bit 0 in odd ones.
vdn1      dn1_src  0 pulse(0 {vdd} 78.65n 1n 1n 71.75n {2*tclk})
vdpb1     dpb1_src 0 pulse({vdd} 0 78.65n 1n 1n 71.75n {2*tclk})
vdn0      dn0_src  0 pulse(0 {vdd} {tclk + 78.65n} 1n 1n 71.75n {2*tclk})
vdpb0     dpb0_src 0 pulse({vdd} 0 {tclk + 78.65n} 1n 1n 71.75n {2*tclk})
rdn1      dn1_src  dn1  1k
rdpb1     dpb1_src dpb1 1k
rdn0      dn0_src  dn0  1k
rdpb0     dpb0_src dpb0 1k

* ------------------------------------------------------------------------------
* Calibration state after done, trim at mid-code
* ------------------------------------------------------------------------------
vcal      cal   0 0
vrst      rst   0 0
vtrim0    trim0 0 0
vtrim1    trim1 0 0
vtrim2    trim2 0 0
vtrim3    trim3 0 0
vtrim4    trim4 0 0
vtrim5    trim5 0 {vdd}

* ------------------------------------------------------------------------------
* Record
* ------------------------------------------------------------------------------
* xin is read once a clock in mid phase 2, while Cs1 is away from it.
.ic v(xin_p)=0.3 v(xin_n)=0.3
.save v(xin_p) v(xin_n)
.tran {tclk} {tsmp + (count - 1)*tclk} {tsmp}
.control
run
linearize v(xin_p) v(xin_n)
let xin = v(xin_p) - v(xin_n)
wrdata xin.txt xin
quit
.endc
.end
