* ==============================================================================
* refgen.spice              Reference ladder and tap decoupling
* ==============================================================================

.subckt refgen vrefp vrefn vcmi vcmd vcmo vtp vtn vss

* ------------------------------------------------------------------------------
* Ladder
* ------------------------------------------------------------------------------
* Lengths include the 160 Ohm contact at each end, so the taps sit on their
* ratios of the 0.8 V span. xr3 and xr4 are identical because VTP - VTN sets the
* trim step. They are 4% above VCMD +- 32 mV because the trim array draws its
* switched-capacitor current from VTP into VTN, which pulls the two taps
* together by about that much at ss_cold.
xr1 vcmi  vrefn vss rhigh w=0.5u l=61.67u  b=0 $ 200 kOhm, span 0.25
xr2 vtn   vcmi  vss rhigh w=0.5u l=51.389u b=0 $ 167 kOhm, span 0.2083
xr3 vcmd  vtn   vss rhigh w=0.5u l=10.175u b=0 $ 33 kOhm, span 0.0417
xr4 vtp   vcmd  vss rhigh w=0.5u l=10.175u b=0 $ 33 kOhm, span 0.0417
xr5 vcmo  vtp   vss rhigh w=0.5u l=5.069u  b=0 $ 17 kOhm, span 0.0208
xr6 vrefp vcmo  vss rhigh w=0.5u l=107.99u b=0 $ 350 kOhm, span 0.4375

* ------------------------------------------------------------------------------
* Tap decoupling
* ------------------------------------------------------------------------------
xc1 vcmi vss cap_cmim w=52u l=52u $ 4 pF, top-plate common-mode charge
xc2 vcmd vss cap_cmim w=52u l=52u $ 4 pF, DAC and trim charges cancel
xc3 vtp  vss cap_cmim w=48u l=48u $ 3.5 pF, 4 fC trim step per clock
xc4 vtn  vss cap_cmim w=48u l=48u $ 3.5 pF, 4 fC trim step per clock
xc5 vcmo vss cap_cmim w=26u l=26u $ 1 pF, CMFB refresh charge

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
cw1 vcmi vss 50f $ wire estimate to both integrators
cw2 vcmd vss 50f $ wire estimate to both integrators
cw3 vtp  vss 20f $ wire estimate to trim array
cw4 vtn  vss 20f $ wire estimate to trim array
cw5 vcmo vss 20f $ wire estimate to CMFB

.ends refgen
