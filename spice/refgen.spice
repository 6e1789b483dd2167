* ==============================================================================
* refgen.spice              Reference ladder and tap decoupling
* ==============================================================================

.subckt refgen vrefp vrefn vcmi vcmd vcmo vtp vtn vss

* ------------------------------------------------------------------------------
* Ladder
* ------------------------------------------------------------------------------
* Lengths include the 80 Ohm contact at each end, so the taps sit on their
* ratios of the 0.8 V span. xr3 and xr4 are identical because VTP - VTN sets the
* trim step. They are 2% above VCMD +- 32 mV because the trim array draws its
* switched-capacitor current from VTP into VTN, which pulls the two taps
* together by about that much at ss_cold.
*
* The ladder draws 2 uA, twice what the taps alone would need. While cal is
* high VCMI carries both coupling capacitors (125 pF), and at 75 kOhm the
* precharge settles inside the calibration wait at ss_cold.
xr1 vcmi  vrefn vss rhigh w=1u l=67.539u b=0 $ 100 kOhm, span 0.25
xr2 vtn   vcmi  vss rhigh w=1u l=56.499u b=0 $ 83.7 kOhm, span 0.2092
xr3 vcmd  vtn   vss rhigh w=1u l=10.932u b=0 $ 16.3 kOhm, span 0.0408
xr4 vtp   vcmd  vss rhigh w=1u l=10.932u b=0 $ 16.3 kOhm, span 0.0408
xr5 vcmo  vtp   vss rhigh w=1u l=5.764u  b=0 $ 8.7 kOhm, span 0.0217
xr6 vrefp vcmo  vss rhigh w=1u l=118.27u b=0 $ 175 kOhm, span 0.4375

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
