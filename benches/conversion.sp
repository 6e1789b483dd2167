* conversion.sp  Whole modulator converting a -6 dBFS tone
* ==============================================================================
* conversion.sp             Long record at the typical corner
* ==============================================================================
* 13 cycles in 2048 clocks put the tone on bin 13 (40.625 kHz), coherent and
* not a divisor of the clock.

.param ftone   = 40625
.param amp     = 0.2
.param vcm_lna = 0.6
.param lead    = 16
.param count   = 2048
.param step    = 0
.param t_step  = 1
.include dsm_stimulus.inc

.save v(bs) i(vdd) i(vrp) i(vrn)
.tran {tclk} {tsmp + (count - 1)*tclk} {tsmp}

.meas tran idd avg i(vdd) from={tsmp} to={tsmp + (count - 1)*tclk}
.meas tran irp avg i(vrp) from={tsmp} to={tsmp + (count - 1)*tclk}
.meas tran irn avg i(vrn) from={tsmp} to={tsmp + (count - 1)*tclk}
.meas tran power_uw param='-1e6*(vdd*idd + 0.9*irp + 0.1*irn)'

.control
run
linearize v(bs)
wrdata bs.txt v(bs)
rusage everything
quit
.endc
.end
