* ==============================================================================
* inverter.spice            Two inverters with a clean transient
* ==============================================================================
* Newton converges at every step of this deck, so a front end that repairs
* retried steps must give the same trace as the ngspice binary.

.param vdd = 1.2
.option method=gear reltol=1e-4 trtol=30

vdd   vdd  0  {vdd}
vin   src  0  pulse(0 {vdd} 2n 1n 1n 8n 20n)
rin   src  in 1k                                        $ source impedance

xmp1  mid  in   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ twice the NMOS, for equal edges
xmn1  mid  in   0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ small, edges well under the 1 ns input edge
xmp2  out  mid  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as xmp1
xmn2  out  mid  0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as xmn1
cout  out  0    20f                                     $ gate load estimate

.tran 0.1n 40n
