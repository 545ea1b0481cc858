*------------------------------------------------------------------------------
* injpair.sp  Injection switch pair across the tank
*------------------------------------------------------------------------------

.subckt injpair tank_p tank_n inj vss
xswa    tank_p inj tank_n vss   sg13_lv_nmos  w=24u  l=0.13u ng=8  as=5.1p  ad=4.08p ps=33.4u pd=26.7u  $ Ron near 50 ohm at tt on the 0.30 V tank DC
xswb    tank_n inj tank_p vss   sg13_lv_nmos  w=24u  l=0.13u ng=8  as=5.1p  ad=4.08p ps=33.4u pd=26.7u  $ mirror of xswa
cwinj   inj    vss  5f
.ends injpair
