*------------------------------------------------------------------------------
* pulsegen.sp  Injection pulse on each rising reference edge
*------------------------------------------------------------------------------
.subckt pulsegen ref wcode0 wcode1 inj_en inj vdd vss

* reference buffer
XN1   refb    ref     vss     vss  sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u        $ FO3 into refa, stop delay and latch, tables/fo4.csv
XP1   refb    ref     vdd     vdd  sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XN2   refa    refb    vss     vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ rising edge starts the pulse
XP2   refa    refb    vdd     vdd  sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* width delay
XN3   delay   refb    vss     vss  sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u    $ weak on purpose, the load on delay sets the width
XP3   delay   refb    vdd     vdd  sg13_lv_pmos w=3.2u l=0.13u as=1.09p ad=1.09p ps=7.08u pd=7.08u
XC1   delay   plate0               cap_cmim w=1.3u l=1.3u                                               $ wcode0 step, about 5 ps at tt
XC2   delay   plate1               cap_cmim w=1.8u l=1.8u                                               $ wcode1 step, about 10 ps at tt
XN4   plate0  wcode0  vss     vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ bottom-plate switch, an off plate floats
XN5   plate1  wcode1  vss     vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pulse end
* A high enb holds stop low, so the gate never opens while injection is off.
XN6   stop    delay   vss     vss  sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u          $ falling edge ends the pulse
XN7   stop    enb     vss     vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP6   stop    delay   pstop   vdd  sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.7u pd=20.7u
XP7   pstop   enb     vdd     vdd  sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.7u pd=20.7u

* enable latch
* Transparent while ref is low. inj_en moves just after a rising edge, so it is held
* through that pulse and reaches the gate at the falling edge.
XN8   enb     refb    nlatch  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN9   nlatch  inj_en  vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP8   enb     refa    platch  vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP9   platch  inj_en  vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN10  enq     enb     vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP10  enq     enb     vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN11  enb     refa    nkeep   vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ weak keeper
XN12  nkeep   enq     vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP11  enb     refb    pkeep   vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP12  pkeep   enq     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* pulse gate
XN13  gate    refa    stack   vss  sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.7u pd=20.7u         $ stacked pull-down, FO2 into the driver
XN14  stack   stop    vss     vss  sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.7u pd=20.7u
XP13  gate    refa    vdd     vdd  sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.7u pd=20.7u
XP14  gate    stop    vdd     vdd  sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.7u pd=20.7u

* output driver
XN15  inj     gate    vss     vss  sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u          $ injection pair gates, 28 fF measured
XP15  inj     gate    vdd     vdd  sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.7u pd=24.7u

* wire loads (estimates)
Cw1   refb    vss     2f
Cw2   refa    vss     1f
Cw3   delay   vss     1f
Cw4   stop    vss     2f
Cw5   enb     vss     1f
Cw6   enq     vss     1f
Cw7   gate    vss     2f
Cw8   inj     vss     3f
Cw9   plate0  vss     0.5f
Cw10  plate1  vss     0.5f
Cw11  pstop   vss     1f
Cw12  stack   vss     1f

.ends pulsegen
