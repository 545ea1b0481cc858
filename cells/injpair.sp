*------------------------------------------------------------------------------
* injpair.sp  Injection switch pair across the tank
*------------------------------------------------------------------------------

.subckt injpair tank_p tank_n inj vss
xswa    tank_p inj tank_n vss   sg13_lv_nmos  w=14u  l=0.13u ng=4  as=3.57p ad=2.38p ps=25.4u pd=16.7u  $ 0.30 S*ps over a wcode 0 pulse at tt, 10 mV across
xswb    tank_n inj tank_p vss   sg13_lv_nmos  w=14u  l=0.13u ng=4  as=3.57p ad=2.38p ps=25.4u pd=16.7u  $ mirror of xswa
cwinj   inj    vss  5f
.ends injpair
