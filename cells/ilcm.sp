*------------------------------------------------------------------------------
* ilcm.sp  Injection-locked clock multiplier, analog top
*------------------------------------------------------------------------------
.subckt ilcm ref en
+ band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9
+ dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtc8 dtc9
+ wcode0 wcode1 inj_en slip div_rst
+ early div cnt clk0 clk90 clk180 clk270 vdd vss

* bias
xbias      en ibias_gblc ibias_qdl ibias_qdf ibias_c2c0 ibias_c2c1 ibias_c2c2 ibias_c2c3
+          ibias_c2cf ibias_c2cd vref vdd vss bias

* oscillator and tuning
xvco       tank_p tank_n
+          band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14
+          vtune vref inj ibias_gblc en vdd vss vco
xrdac      dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 vtune en vdd vss rdac
xpulse     ref wcode0 wcode1 inj_en inj vdd vss pulsegen

* lane clocks
xquad      tank_p tank_n lane_ip lane_in lane_qp lane_qn ibias_qdl en vdd vss quaddiv
xlane0     lane_ip lane_in clk0   ibias_c2c0 en vdd vss cml2cmos
xlane90    lane_qp lane_qn clk90  ibias_c2c1 en vdd vss cml2cmos
xlane180   lane_in lane_ip clk180 ibias_c2c2 en vdd vss cml2cmos
xlane270   lane_qn lane_qp clk270 ibias_c2c3 en vdd vss cml2cmos

* feedback and detector
xdiv       tank_p tank_n slip div_rst div cnt ibias_qdf ibias_c2cf ibias_c2cd en vdd vss div32
xdtc       ref dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtc8 dtc9 refd vdd vss dtc
xbbpd      refd div early vdd vss bbpd

* wire loads
cw_tank_p  tank_p   vss  12f
cw_tank_n  tank_n   vss  12f
cw_vtune   vtune    vss  4f
cw_inj     inj      vss  4f
cw_refd    refd     vss  3f
cw_lane_ip lane_ip  vss  6f
cw_lane_in lane_in  vss  6f
cw_lane_qp lane_qp  vss  6f
cw_lane_qn lane_qn  vss  6f
.ends ilcm
