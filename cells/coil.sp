*------------------------------------------------------------------------------
* coil.sp  Centre-tapped differential coil, pi model
*------------------------------------------------------------------------------
* Differential L is 2*lhalf*(1+k) = 3.19 nH. Q = 11 at 4 GHz and 27 C with the
* series R below. The series R carries aluminium's temperature coefficient so
* that the oscillator's drift bench sees the coil's share.

.subckt coil tank_p tank_n ct
.param lhalf = 0.996n
.param kcoup = 0.6
.param rseries = 3.34
.param cwind = 20f
.param rshunt = 8k

* coupled halves
lp      tank_p  midp    {lhalf}
rp      midp    ct      {rseries}   tc1=3.9e-3
ln      midn    tank_n  {lhalf}
rn      ct      midn    {rseries}   tc1=3.9e-3
kpn     lp      ln      {kcoup}

* winding capacitance and substrate loss
cwp     tank_p  ct      {cwind}
rwp     tank_p  ct      {rshunt}
cwn     tank_n  ct      {cwind}
rwn     tank_n  ct      {rshunt}
.ends coil
