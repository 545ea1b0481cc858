*------------------------------------------------------------------------------
* ilcm.sp  Injection-locked clock multiplier, analog top
*------------------------------------------------------------------------------
.subckt ilcm ref en
+ band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9
+ dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtc8 dtc9
+ wcode0 wcode1 inj_en slip div_rst
+ early div cnt clk0 clk90 clk180 clk270 vdd vss

* front end
xfront     ref en
+          band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14
+          vtune wcode0 wcode1 inj_en slip div_rst
+          div cnt clk0 clk90 clk180 clk270 vref vdd vss frontend

* tuning
xrdac      dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 vtune vref en vdd vss rdac

* detector path
xdtc       ref dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtc8 dtc9 refd vdd vss dtc
xbbpd      refd div early vdd vss bbpd

* wire loads
cw_vtune   vtune    vss  4f
cw_refd    refd     vss  3f
cw_div     div      vss  3f
cw_early   early    vss  2f
.ends ilcm
