standby power of the analog IP
*------------------------------------------------------------------------------
* standby.sp  Supply power of the analog IP in standby
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Include
*------------------------------------------------------------------------------
* Models and leaf cells come from the run header; the parents come from cells/.
.include $ROOT/cells/coil.sp
.include $ROOT/cells/vco.sp
.include $ROOT/cells/div32.sp
.include $ROOT/cells/frontend.sp
.include $ROOT/cells/ilcm.sp

*------------------------------------------------------------------------------
* Options
*------------------------------------------------------------------------------
.option method=trap
.nodeset v(xdut.xfront.xbias.vbp)=0.59 v(xdut.xfront.xbias.vbn)=0.38

*------------------------------------------------------------------------------
* Parameters
*------------------------------------------------------------------------------
.param tref=8n edge=40p

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
Vsupply  vdd      0  {vdd}
Vground  vss      0  0
Vlogic   vlogic   0  {vdd}

* reference held for 40 ns, then running as it does through standby
Vref     ref_src  0  pulse(0 {vdd} 40n {edge} {edge} {tref/2-edge} {tref})
Rref     ref_src  ref  50

* standby asserted, codes held at mid values
Ren      vss      en     1k
Rband0   vlogic   band0  1k
Rband1   vlogic   band1  1k
Rband2   vlogic   band2  1k
Rband3   vlogic   band3  1k
Rband4   vlogic   band4  1k
Rband5   vlogic   band5  1k
Rband6   vlogic   band6  1k
Rband7   vss      band7  1k
Rband8   vss      band8  1k
Rband9   vss      band9  1k
Rband10  vss      band10 1k
Rband11  vss      band11 1k
Rband12  vss      band12 1k
Rband13  vss      band13 1k
Rband14  vss      band14 1k
Rdac0    vss      dac0   1k
Rdac1    vss      dac1   1k
Rdac2    vss      dac2   1k
Rdac3    vss      dac3   1k
Rdac4    vss      dac4   1k
Rdac5    vss      dac5   1k
Rdac6    vss      dac6   1k
Rdac7    vss      dac7   1k
Rdac8    vss      dac8   1k
Rdac9    vlogic   dac9   1k
Rdtc0    vss      dtc0   1k
Rdtc1    vss      dtc1   1k
Rdtc2    vss      dtc2   1k
Rdtc3    vss      dtc3   1k
Rdtc4    vss      dtc4   1k
Rdtc5    vss      dtc5   1k
Rdtc6    vss      dtc6   1k
Rdtc7    vss      dtc7   1k
Rdtc8    vss      dtc8   1k
Rdtc9    vlogic   dtc9   1k
Rwcode0  vlogic   wcode0 1k
Rwcode1  vss      wcode1 1k
Rinj_en  vss      inj_en 1k
Rslip    vss      slip   1k
Rdiv_rst vlogic   div_rst 1k

*------------------------------------------------------------------------------
* DUT
*------------------------------------------------------------------------------
xdut     ref en
+        band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14
+        dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9
+        dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtc8 dtc9
+        wcode0 wcode1 inj_en slip div_rst
+        early div cnt clk0 clk90 clk180 clk270 vdd vss ilcm

* lane loads
XClane0   clk0   vss  cap_cmim w=6.32u l=6.32u
XClane90  clk90  vss  cap_cmim w=6.32u l=6.32u
XClane180 clk180 vss  cap_cmim w=6.32u l=6.32u
XClane270 clk270 vss  cap_cmim w=6.32u l=6.32u

* detector output into the logic's input
Cearly   early   vss  5f

*------------------------------------------------------------------------------
* Measures
*------------------------------------------------------------------------------
* The operating point is the settled standby state. The static figure is read
* before the reference starts and power_uw over four of its cycles.
.tran 10p 80n 0 50p
.meas tran static_a avg i(vsupply) from=5n to=35n
.meas tran power_static_uw param='-static_a*vdd*1e6'
.meas tran supply_a avg i(vsupply) from=48n to=80n
.meas tran power_uw param='-supply_a*vdd*1e6'
.meas tran vtune_v avg v(xdut.vtune) from=48n to=80n
.meas tran vref_v avg v(xdut.vref) from=48n to=80n
.end
