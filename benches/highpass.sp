* highpass.sp  Step decay at the coupling node
* ==============================================================================
* highpass.sp               High-pass corner of the input network
* ==============================================================================
* A 0.2 V differential step at the LNA, with the whole modulator clocking,
* so that Cs1 loads the coupling node as it does in conversion. The node is
* read once a clock in phase 2, while Cs1 is away from it.

.param ftone   = 40625
.param amp     = 0
.param vcm_lna = 0.6
.param lead    = 0
.param step    = 0.2
.param t_step  = 2u
.include dsm_stimulus.inc

.save v(xdut.xin_p) v(xdut.xin_n)
.tran {tclk} 62.5u {tsmp}

.control
run
linearize v(xdut.xin_p) v(xdut.xin_n)
let xin = v(xdut.xin_p) - v(xdut.xin_n)
wrdata xin.txt xin
quit
.endc
.end
