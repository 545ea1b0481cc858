*------------------------------------------------------------------------------
* frontend.sp  Bias, oscillator, pulse generator, dividers and lane buffers
*------------------------------------------------------------------------------
.subckt frontend ref en
+ band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14
+ vtune wcode0 wcode1 inj_en slip div_rst
+ div cnt clk0 clk90 clk180 clk270 vref vdd vss

* bias
xbias      en ibias_gblc ibias_qdl ibias_qdf ibias_c2c0 ibias_c2c1 ibias_c2c2 ibias_c2c3
+          ibias_c2cf ibias_c2cd vref vdd vss bias

* oscillator and injection
xvco       tank_p tank_n
+          band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14
+          vtune vref inj ibias_gblc en vdd vss vco
xpulse     ref wcode0 wcode1 inj_en inj vdd vss pulsegen

* lane clocks
xquad      tank_p tank_n lane_ip lane_in lane_qp lane_qn ibias_qdl en vdd vss quaddiv
xlane0     lane_ip lane_in clk0   ibias_c2c0 en vdd vss cml2cmos
xlane90    lane_qp lane_qn clk90  ibias_c2c1 en vdd vss cml2cmos
xlane180   lane_in lane_ip clk180 ibias_c2c2 en vdd vss cml2cmos
xlane270   lane_qn lane_qp clk270 ibias_c2c3 en vdd vss cml2cmos

* feedback divider
xdiv       tank_p tank_n slip div_rst div cnt ibias_qdf ibias_c2cf ibias_c2cd en vdd vss div32

* wire loads
cw_tank_p  tank_p      vss  12f
cw_tank_n  tank_n      vss  12f
cw_inj     inj         vss  4f
cw_lane_ip lane_ip     vss  6f
cw_lane_in lane_in     vss  6f
cw_lane_qp lane_qp     vss  6f
cw_lane_qn lane_qn     vss  6f
cw_clk0    clk0        vss  3f
cw_clk90   clk90       vss  3f
cw_clk180  clk180      vss  3f
cw_clk270  clk270      vss  3f
cw_cnt     cnt         vss  5f
cw_vref    vref        vss  5f
cw_bgblc   ibias_gblc  vss  4f
cw_bqdl    ibias_qdl   vss  4f
cw_bqdf    ibias_qdf   vss  4f
cw_bc2c0   ibias_c2c0  vss  4f
cw_bc2c1   ibias_c2c1  vss  4f
cw_bc2c2   ibias_c2c2  vss  4f
cw_bc2c3   ibias_c2c3  vss  4f
cw_bc2cf   ibias_c2cf  vss  4f
cw_bc2cd   ibias_c2cd  vss  4f
.ends frontend
