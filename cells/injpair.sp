*------------------------------------------------------------------------------
* injpair.sp  Injection switch pair across the tank
*------------------------------------------------------------------------------

.subckt injpair tank_p tank_n inj vss
xswa    tank_p inj tank_n vss   sg13_lv_nmos  w=12u  l=0.13u ng=4  as=2.6p  ad=2.6p  ps=18u  pd=18u  $ largest that the pulsegen driver still swings fully
xswb    tank_n inj tank_p vss   sg13_lv_nmos  w=12u  l=0.13u ng=4  as=2.6p  ad=2.6p  ps=18u  pd=18u  $ mirror of xswa
cwinj   inj    vss  5f
.ends injpair
