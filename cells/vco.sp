*------------------------------------------------------------------------------
* vco.sp  Oscillator parent: core, tank, coil and injector
*------------------------------------------------------------------------------

.subckt vco tank_p tank_n band0 band1 band2 band3 band4 band5 band6 band7
+ band8 band9 band10 band11 band12 band13 band14 vtune vref inj ibias en vdd vss
xcore   tank_p tank_n ibias en vdd vss  gblc
xtank   tank_p tank_n ct band0 band1 band2 band3 band4 band5 band6 band7
+       band8 band9 band10 band11 band12 band13 band14 vtune vref vdd vss  tank
xcoil   tank_p tank_n ct  coil
xinj    tank_p tank_n inj vss  injpair
.ends vco
